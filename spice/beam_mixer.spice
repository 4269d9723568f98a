* Four-path passive mixer

.subckt beam_mixer rf bb0 bb1 bb2 bb3 ph0 ph1 ph2 ph3 vss

* connect rf to each path
xsw0 rf ph0 bb0 vss sg13_lv_nmos w=150u l=0.13u ng=15 $ about 5.7 ohm at ss_hot, for the coherent gain at the slow corners
xsw1 rf ph1 bb1 vss sg13_lv_nmos w=150u l=0.13u ng=15 $ matches path 0
xsw2 rf ph2 bb2 vss sg13_lv_nmos w=150u l=0.13u ng=15 $ matches path 0
xsw3 rf ph3 bb3 vss sg13_lv_nmos w=150u l=0.13u ng=15 $ matches path 0

* hold each path on C_BB
* Build each 6.56 pF from four large units to keep element runs fast, since
* matching between paths matters little here.
xcbb0a bb0 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb0b bb0 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb0c bb0 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb0d bb0 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb1a bb1 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb1b bb1 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb1c bb1 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb1d bb1 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb2a bb2 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb2b bb2 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb2c bb2 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb2d bb2 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb3a bb3 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb3b bb3 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb3c bb3 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s
xcbb3d bb3 vss cap_cmim w=33u l=33u $ 1.64 pF, a quarter of 8 C_s

.ends beam_mixer
