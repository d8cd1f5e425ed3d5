* detector

* summing node, dLev network and slicers of one detector
* The code registers sit one level up in summing, so that a block bench can hold
* a DAC's switches without its register.
.subckt summing_core inp inn cal nb ck s2p s2n s3p s3n s4p s4n
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5
+ lev_q0 lev_q1 lev_q2 lev_q3 lev_q4 lev_q5 lev_qb0 lev_qb1 lev_qb2 lev_qb3 lev_qb4 lev_qb5
+ dq dqb eq eqb sump sumn vdd vss
xnode inp inn cal nb s2p s2n s3p s3n s4p s4n
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5
+ sump sumn vdd vss summing_node

* summing node route to the two slicers, 20 um
xwire_sump sump vss cparasitic c=4f
xwire_sumn sumn vss cparasitic c=4f

* error threshold
xlevel thp thn lev_q0 lev_q1 lev_q2 lev_q3 lev_q4 lev_q5 lev_qb0 lev_qb1 lev_qb2 lev_qb3 lev_qb4 lev_qb5 vdd vss nb vss tap_dac
xthreshold thp thn thd vdd vss dlev_dac
xwire_thp thp vss cparasitic c=15f ; 5 fF plus 50 um to the error slicer
xwire_thn thn vss cparasitic c=15f ; as thp
xwire_thd thd vss cparasitic c=15f ; 5 fF plus 50 um to the data slicer

* data and error slicers load the summing node alike
xdata sump sumn thd thd ck dq dqb vdd vss slicer
xerror sump sumn thp thn ck eq eqb vdd vss slicer
xwire_dqb dqb vss cparasitic c=10f ; 5 fF plus 25 um
xwire_eqb eqb vss cparasitic c=10f ; as dqb
.ends summing_core

.subckt summing inp inn cal nb ck s2p s2n s3p s3n s4p s4n
+ h2_0 h2_1 h2_2 h2_3 h2_4 h2_5
+ h3_0 h3_1 h3_2 h3_3 h3_4 h3_5
+ h4_0 h4_1 h4_2 h4_3 h4_4 h4_5
+ dc_0 dc_1 dc_2 dc_3 dc_4 dc_5
+ lev_0 lev_1 lev_2 lev_3 lev_4 lev_5
+ ld dq dqb eq eqb sump sumn vdd vss

* code registers, each beside its DAC
xh2_register h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 ld h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5 vdd vss code_register
xh3_register h3_0 h3_1 h3_2 h3_3 h3_4 h3_5 ld h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5 vdd vss code_register
xh4_register h4_0 h4_1 h4_2 h4_3 h4_4 h4_5 ld h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5 vdd vss code_register
xdc_register dc_0 dc_1 dc_2 dc_3 dc_4 dc_5 ld dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5 vdd vss code_register
xlev_register lev_0 lev_1 lev_2 lev_3 lev_4 lev_5 ld lev_q0 lev_q1 lev_q2 lev_q3 lev_q4 lev_q5 lev_qb0 lev_qb1 lev_qb2 lev_qb3 lev_qb4 lev_qb5 vdd vss code_register

xcore inp inn cal nb ck s2p s2n s3p s3n s4p s4n
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5
+ lev_q0 lev_q1 lev_q2 lev_q3 lev_q4 lev_q5 lev_qb0 lev_qb1 lev_qb2 lev_qb3 lev_qb4 lev_qb5
+ dq dqb eq eqb sump sumn vdd vss summing_core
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
