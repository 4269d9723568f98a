* Beam divider

.subckt beam_divider lop lon lorst i ib q qb vdd vss

* Mirror the tail current from vdd
xrref vdd bias vss rppd w=0.5u l=15u $ 8 kohm sets 70 uA at tt
xmref bias bias vss vss sg13_lv_nmos w=2u l=0.13u $ unit device of every nmos tail
xcbias bias vss cap_cmim w=10u l=10u $ 150 fF holds bias against the clock kick

* Bias the converter pmos
xmpb pbias bias vss vss sg13_lv_nmos w=2u l=0.13u $ copies the reference current
xppb pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.13u $ unit device of the converter pmos
xcpb pbias vdd cap_cmim w=6u l=6u $ 55 fF holds pbias against the converter kick

* Couple the clock in
xcinp lop ckp cap_cmim w=14u l=14u $ 300 fF, six times the clock gates it drives
xcinn lon ckn cap_cmim w=14u l=14u $ matches xcinp
xrinp bias ckp vss rppd w=0.5u l=10u $ 5 kohm, corner near 110 MHz
xrinn bias ckn vss rppd w=0.5u l=10u $ matches xrinp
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

* Convert ip to i
xcni ip gni cap_cmim w=6u l=6u $ 55 fF, passes 87 percent of the latch swing
xcpi ip gpi cap_cmim w=6u l=6u $ matches xcni
xrni yi gni vss rppd w=0.5u l=38u $ 20 kohm self-bias of the nmos
xrpi pbias gpi vss rppd w=0.5u l=38u $ 20 kohm bias of the pmos
xmni yi gni vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ push-pull stage biased by current, keeps its gain at ss_cold
xmpi yi gpi vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ three units, 200 uA at tt
xcsi yi si cap_cmim w=5u l=5u $ 38 fF, three times the inverter gate
xrsi ai si vss rppd w=0.5u l=38u $ 20 kohm self-bias
xnai ai si vss vss sg13_lv_nmos w=3u l=0.13u $ self-biased inverter, fanout of one to the stage
xpai ai si vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ twice the nmos
xnei ei ai vss vss sg13_lv_nmos w=3u l=0.13u $ drives the output stage and the cross pair
xpei ei ai vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ twice the nmos, centres the duty cycle over the corners
xnoi i ei vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 20 fF gate load
xpoi i ei vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the nmos
xwi i vss cparasitic c=5f $ route to the phases block

* Convert in to ib
xcnib in gnib cap_cmim w=6u l=6u $ matches xcni
xcpib in gpib cap_cmim w=6u l=6u $ matches xcni
xrnib yib gnib vss rppd w=0.5u l=38u $ matches xrni
xrpib pbias gpib vss rppd w=0.5u l=38u $ matches xrpi
xmnib yib gnib vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ matches xmni
xmpib yib gpib vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ matches xmpi
xcsib yib sib cap_cmim w=5u l=5u $ matches xcsi
xrsib aib sib vss rppd w=0.5u l=38u $ matches xrsi
xnaib aib sib vss vss sg13_lv_nmos w=3u l=0.13u $ matches xnai
xpaib aib sib vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ matches xpai
xneib eib aib vss vss sg13_lv_nmos w=3u l=0.13u $ matches xnei
xpeib eib aib vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ matches xpei
xnoib ib eib vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ matches xnoi
xpoib ib eib vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ matches xpoi
xwib ib vss cparasitic c=5f $ matches xwi

* Convert qp to q
xcnq qp gnq cap_cmim w=6u l=6u $ matches xcni
xcpq qp gpq cap_cmim w=6u l=6u $ matches xcni
xrnq yq gnq vss rppd w=0.5u l=38u $ matches xrni
xrpq pbias gpq vss rppd w=0.5u l=38u $ matches xrpi
xmnq yq gnq vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ matches xmni
xmpq yq gpq vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ matches xmpi
xcsq yq sq cap_cmim w=5u l=5u $ matches xcsi
xrsq aq sq vss rppd w=0.5u l=38u $ matches xrsi
xnaq aq sq vss vss sg13_lv_nmos w=3u l=0.13u $ matches xnai
xpaq aq sq vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ matches xpai
xneq eq aq vss vss sg13_lv_nmos w=3u l=0.13u $ matches xnei
xpeq eq aq vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ matches xpei
xnoq q eq vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ matches xnoi
xpoq q eq vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ matches xpoi
xwq q vss cparasitic c=5f $ matches xwi

* Convert qn to qb
xcnqb qn gnqb cap_cmim w=6u l=6u $ matches xcni
xcpqb qn gpqb cap_cmim w=6u l=6u $ matches xcni
xrnqb yqb gnqb vss rppd w=0.5u l=38u $ matches xrni
xrpqb pbias gpqb vss rppd w=0.5u l=38u $ matches xrpi
xmnqb yqb gnqb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ matches xmni
xmpqb yqb gpqb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ matches xmpi
xcsqb yqb sqb cap_cmim w=5u l=5u $ matches xcsi
xrsqb aqb sqb vss rppd w=0.5u l=38u $ matches xrsi
xnaqb aqb sqb vss vss sg13_lv_nmos w=3u l=0.13u $ matches xnai
xpaqb aqb sqb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ matches xpai
xneqb eqb aqb vss vss sg13_lv_nmos w=3u l=0.13u $ matches xnei
xpeqb eqb aqb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ matches xpei
xnoqb qb eqb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ matches xnoi
xpoqb qb eqb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ matches xpoi
xwqb qb vss cparasitic c=5f $ matches xwi

* Pair the outputs
xnxi ei eib vss vss sg13_lv_nmos w=0.5u l=0.13u $ a sixth of the stage, pulls the pair toward 50 percent duty
xpxi ei eib vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xnxib eib ei vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xnxi
xpxib eib ei vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches xpxi
xnxq eq eqb vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xnxi
xpxq eq eqb vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches xpxi
xnxqb eqb eq vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xnxi
xpxqb eqb eq vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches xpxi

* Show the held state in reset
* Set the output pairs to the state that the ring holds (i low, q high), because the ac-coupled
* converters lose a static level.
xnsib eib rst vss vss sg13_lv_nmos w=3u l=0.13u $ outbids the cross pair and the stage
xnsq eq rst vss vss sg13_lv_nmos w=3u l=0.13u $ matches xnsib
xnsi ei vss vss vss sg13_lv_nmos w=3u l=0.13u $ dummy, balances the load of xnsib
xnsqb eqb vss vss vss sg13_lv_nmos w=3u l=0.13u $ dummy

.ends beam_divider
