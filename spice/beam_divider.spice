* Beam divider

.subckt beam_divider lop lon lorst i ib q qb vdd vss

* Mirror the tail current from vdd
xrref vdd bias vss rppd w=0.5u l=15u $ 8 kohm sets 70 uA at tt
xmref bias bias vss vss sg13_lv_nmos w=2u l=0.13u $ unit device of every nmos tail
xcbias bias vss cap_cmim w=10u l=10u $ 150 fF holds bias against the clock kick

* Couple the clock in
xcinp lop ckp cap_cmim w=14u l=14u $ 300 fF, six times the clock gates it drives
xcinn lon ckn cap_cmim w=14u l=14u $ matches xcinp
xrinp ckbias ckp vss rppd w=1u l=4u $ 1 kohm, corner near 530 MHz
xrinn ckbias ckn vss rppd w=1u l=4u $ matches xrinp

* Bias the clock inputs
* The two coupling capacitors load the common mode of the clock inputs with
* 0.6 pF. Hung on the tail reference, they took 6 ns to charge after a supply
* ramp at ss_cold, so a copy of the reference at five times the current
* holds them.
xrck vdd ckbias vss rppd w=1u l=6u $ 1.6 kohm, a fifth of xrref, same current density in xmck
xmck ckbias ckbias vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ five units of xmref, same gate voltage as bias
xwckp ckp vss cparasitic c=5f $ route to four clock gates
xwckn ckn vss cparasitic c=5f $ matches xwckp

* Latch i while lop is high
xrl1p vdd ip vss rppd w=1u l=4.5u $ 1.2 kohm, 0.45 V swing at ss_hot and 6 GHz
xrl1n vdd in vss rppd w=1u l=4.5u $ matches xrl1p
xmd1p in qn ta1 vss sg13_lv_nmos w=12u l=0.13u ng=6 $ wide, keeps its source above the clock pair at ss_cold
xmd1n ip qp ta1 vss sg13_lv_nmos w=12u l=0.13u ng=6 $ matches xmd1p
xmx1p in ip tb1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ hold pair, loop gain above one at ss_hot
xmx1n ip in tb1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ matches xmx1p
xmc1a ta1 ckp t1 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ clock pair, low drop when on
xmc1b tb1 ckn t1 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ matches xmc1a
xmt1 t1 bias vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ tail, twenty units
xmr1p ip vss t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ dummy, copies the reset load of the q latch
xmr1n in vss t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ dummy
xmr1v vdd vss t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ dummy
xwip ip vss cparasitic c=3f $ route to the other latch and a converter
xwin in vss cparasitic c=3f $ matches xwip

* Latch q while lon is high
xrl2p vdd qp vss rppd w=1u l=4.5u $ matches xrl1p
xrl2n vdd qn vss rppd w=1u l=4.5u $ matches xrl1p
xmd2p qn ip ta2 vss sg13_lv_nmos w=12u l=0.13u ng=6 $ matches xmd1p
xmd2n qp in ta2 vss sg13_lv_nmos w=12u l=0.13u ng=6 $ matches xmd1p
xmx2p qn qp tb2 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ matches xmx1p
xmx2n qp qn tb2 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ matches xmx1p
xmc2a ta2 ckn t2 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ matches xmc1a
xmc2b tb2 ckp t2 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ matches xmc1a
xmt2 t2 bias vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ matches xmt1
xwqp qp vss cparasitic c=3f $ matches xwip
xwqn qn vss cparasitic c=3f $ matches xwip

* Hold the q latch in reset
* Apply lorst to the q latch only. The two latches of the ring then retime it, and the lop
* rising edge that closes the q track phase decides on which input edge the ring starts.
xmr2p qp vss t2 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ dummy, balances the load of xmr2n
xmr2n qn rst t2 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ pulls qn low so that q is held high
xmr2v vdd rst t2 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ lifts t2 and feeds the tail, so the clock pair is off even at ff_hot
xnr1 lorstb lorst vss vss sg13_lv_nmos w=1u l=0.13u $ fanout of three
xpr1 lorstb lorst vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xnr2 rst lorstb vss vss sg13_lv_nmos w=3u l=0.13u $ drives 22 um of reset gate
xpr2 rst lorstb vdd vdd sg13_lv_pmos w=6u l=0.13u $ twice the nmos

* Convert ip, in to i, ib
* Compare the two latch outputs without a tail, so the comparator keeps its headroom at
* ss_cold with inputs at the supply. Its output edges differ (mirror up, direct down), so each
* merge node below is driven by one comparator output and by the inverse of the other, which
* puts both output edges at the same point of the input crossing.
xnri ri in vss vss sg13_lv_nmos w=2u l=0.13u $ pulls r low while the other output is high, off at the latch low level in every corner
xnmi mi ip vss vss sg13_lv_nmos w=2u l=0.13u $ same as xnri, its current is mirrored onto ri
xpmi mi mi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror input, two 2 um fingers
xpri ri mi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ copies the current of xnmi one to one onto ri
xnrbi rib ip vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnri
xnmbi mib in vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnmi
xpmbi mib mib vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpmi
xprbi rib mib vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpri
xnyri ri rib vss vss sg13_lv_nmos w=0.5u l=0.13u $ weak latch, snaps r and rb together where they cross
xpyri ri rib vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xnyrbi rib ri vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xnyri
xpyrbi rib ri vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches xpyri
xnai ai ri vss vss sg13_lv_nmos w=1u l=0.13u $ inverse of r for the merge of the other polarity
xpai ai ri vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xnabi aib rib vss vss sg13_lv_nmos w=1u l=0.13u $ matches xnai
xpabi aib rib vdd vdd sg13_lv_pmos w=2u l=0.13u $ matches xpai
xneai ei ri vss vss sg13_lv_nmos w=2u l=0.13u $ merge, half of the drive of e comes from r
xpeai ei ri vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the nmos
xnebi ei aib vss vss sg13_lv_nmos w=2u l=0.13u $ merge, the other half from the inverse of rb
xpebi ei aib vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpeai
xneci eib rib vss vss sg13_lv_nmos w=2u l=0.13u $ matches xneai
xpeci eib rib vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpeai
xnedi eib ai vss vss sg13_lv_nmos w=2u l=0.13u $ matches xneai
xpedi eib ai vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpeai
xnyei ei eib vss vss sg13_lv_nmos w=2u l=0.13u $ cross pair as strong as one merge half, pulls e and eb to complementary levels
xpyei ei eib vdd vdd sg13_lv_pmos w=4u l=0.13u $ twice the nmos
xnyebi eib ei vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnyei
xpyebi eib ei vdd vdd sg13_lv_pmos w=4u l=0.13u $ matches xpyei
xnoi i ei vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ drives about 50 fF of phase generator input and wire
xpoi i ei vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ 1.5 times the nmos, centres the duty cycle at the output over the corners
xnobi ib eib vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ matches xnoi
xpobi ib eib vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ matches xpoi
xwi i vss cparasitic c=5f $ route to the phases block
xwib ib vss cparasitic c=5f $ matches xwi

* Convert qp, qn to q, qb
xnrq rq qn vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnri
xnmq mq qp vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnmi
xpmq mq mq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpmi
xprq rq mq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpri
xnrbq rqb qp vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnrq
xnmbq mqb qn vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnmq
xpmbq mqb mqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpmq
xprbq rqb mqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xprq
xnyrq rq rqb vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xnyri
xpyrq rq rqb vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches xpyri
xnyrbq rqb rq vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xnyrq
xpyrbq rqb rq vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches xpyrq
xnaq aq rq vss vss sg13_lv_nmos w=1u l=0.13u $ matches xnai
xpaq aq rq vdd vdd sg13_lv_pmos w=2u l=0.13u $ matches xpai
xnabq aqb rqb vss vss sg13_lv_nmos w=1u l=0.13u $ matches xnaq
xpabq aqb rqb vdd vdd sg13_lv_pmos w=2u l=0.13u $ matches xpaq
xneaq eq rq vss vss sg13_lv_nmos w=2u l=0.13u $ matches xneai
xpeaq eq rq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpeai
xnebq eq aqb vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnebi
xpebq eq aqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpeaq
xnecq eqb rqb vss vss sg13_lv_nmos w=2u l=0.13u $ matches xneaq
xpecq eqb rqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpeaq
xnedq eqb aq vss vss sg13_lv_nmos w=2u l=0.13u $ matches xneaq
xpedq eqb aq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xpeaq
xnyeq eq eqb vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnyei
xpyeq eq eqb vdd vdd sg13_lv_pmos w=4u l=0.13u $ matches xpyei
xnyebq eqb eq vss vss sg13_lv_nmos w=2u l=0.13u $ matches xnyeq
xpyebq eqb eq vdd vdd sg13_lv_pmos w=4u l=0.13u $ matches xpyeq
xnoq q eq vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ matches xnoi
xpoq q eq vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ matches xpoi
xnobq qb eqb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ matches xnoq
xpobq qb eqb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ matches xpoq
xwq q vss cparasitic c=5f $ matches xwi
xwqb qb vss cparasitic c=5f $ matches xwq

.ends beam_divider
