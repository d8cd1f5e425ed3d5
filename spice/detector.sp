* detector
.subckt summing inp inn cal nb ck s2p s2n s3p s3n s4p s4n
+ h2_0 h2_1 h2_2 h2_3 h2_4 h2_5
+ h3_0 h3_1 h3_2 h3_3 h3_4 h3_5
+ h4_0 h4_1 h4_2 h4_3 h4_4 h4_5
+ dc_0 dc_1 dc_2 dc_3 dc_4 dc_5
+ lev_0 lev_1 lev_2 lev_3 lev_4 lev_5
+ ld dq dqb eq eqb sump sumn vdd vss
xsum inp inn sump sumn cal nb vdd vss summer

* summing node, 5 fF plus 60 um along the summer, four DACs and two slicers
xwire_sump sump vss cparasitic c=17f
xwire_sumn sumn vss cparasitic c=17f

* feedback taps
xh2 sump sumn h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 ld s2p s2n nb vdd vss tap_dac
xh3 sump sumn h3_0 h3_1 h3_2 h3_3 h3_4 h3_5 ld s3p s3n nb vdd vss tap_dac
xh4 sump sumn h4_0 h4_1 h4_2 h4_3 h4_4 h4_5 ld s4p s4n nb vdd vss tap_dac

* DC trim, static sign
xdc sump sumn dc_0 dc_1 dc_2 dc_3 dc_4 dc_5 ld vdd vss nb vdd vss tap_dac

* error threshold
xlevel thp thn lev_0 lev_1 lev_2 lev_3 lev_4 lev_5 ld vdd vss nb vdd vss tap_dac
xthreshold thp thn thd vdd vss dlev_dac
xwire_thp thp vss cparasitic c=15f ; 5 fF plus 50 um to the error slicer
xwire_thn thn vss cparasitic c=15f ; as thp
xwire_thd thd vss cparasitic c=15f ; 5 fF plus 50 um to the data slicer

* data and error slicers load the summing node alike
xdata sump sumn thd thd ck dq dqb vdd vss slicer
xerror sump sumn thp thn ck eq eqb vdd vss slicer
xwire_dqb dqb vss cparasitic c=10f ; 5 fF plus 25 um
xwire_eqb eqb vss cparasitic c=10f ; as dqb
.ends summing

.subckt detector inp inn cal nb ck ckb dother
+ h2_0 h2_1 h2_2 h2_3 h2_4 h2_5
+ h3_0 h3_1 h3_2 h3_3 h3_4 h3_5
+ h4_0 h4_1 h4_2 h4_3 h4_4 h4_5
+ dc_0 dc_1 dc_2 dc_3 dc_4 dc_5
+ lev_0 lev_1 lev_2 lev_3 lev_4 lev_5
+ ld dq eq vdd vss
xnode inp inn cal nb ck s2p s2n s3p s3n s4p s4n
+ h2_0 h2_1 h2_2 h2_3 h2_4 h2_5
+ h3_0 h3_1 h3_2 h3_3 h3_4 h3_5
+ h4_0 h4_1 h4_2 h4_3 h4_4 h4_5
+ dc_0 dc_1 dc_2 dc_3 dc_4 dc_5
+ lev_0 lev_1 lev_2 lev_3 lev_4 lev_5
+ ld dq dqb eq eqb sump sumn vdd vss summing

* sign nets, 5 fF plus 25 um from each guard to its sign switch
xwire_s2p s2p vss cparasitic c=10f
xwire_s2n s2n vss cparasitic c=10f
xwire_s3p s3p vss cparasitic c=10f
xwire_s3n s3n vss cparasitic c=10f
xwire_s4p s4p vss cparasitic c=10f
xwire_s4n s4n vss cparasitic c=10f

* h2: own decision d[k-2]
xguard2 dq s2p s2n vdd vss guard

* h3: other detector's decision d[k-3], held while ck is low
xlatch3 dother ck ckb d3 d3b vdd vss dlatch
xguard3 d3 s3p s3n vdd vss guard
xwire_d3 d3 vss cparasitic c=10f ; 5 fF plus 25 um to the guard

* h4: own decision d[k-4], flip-flop on the rising ck edge
xmaster4 dq ckb ck m4 m4b vdd vss dlatch
xslave4 m4 ck ckb d4 d4b vdd vss dlatch
xguard4 d4 s4p s4n vdd vss guard
xwire_m4 m4 vss cparasitic c=8f ; 5 fF plus 15 um
xwire_d4 d4 vss cparasitic c=10f ; 5 fF plus 25 um to the guard
.ends detector
