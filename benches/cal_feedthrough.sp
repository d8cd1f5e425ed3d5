* calibration feedthrough bench
.include $ROOT/spice/rx_afe.sp
.include $ROOT/spice/detector.sp
.include $ROOT/tests/cases/channel_nominal.sp
.csparam supply={vdd}

vsupply vdd 0 {vdd}

* PRBS7 from 1 ns, 800 mVppd from a matched source (1.6 Vppd EMF behind 50 ohm
* a side) at the termination's common mode, 30 ps edges, through our channel
vinp txp_source 0 pwl(0 {5*vdd/6-0.4} 3.985n {5*vdd/6-0.4} 4.015n {5*vdd/6+0.4} 4.485n {5*vdd/6+0.4}
+ 4.515n {5*vdd/6-0.4} 6.985n {5*vdd/6-0.4} 7.015n {5*vdd/6+0.4} 7.985n {5*vdd/6+0.4}
+ 8.015n {5*vdd/6-0.4} 9.985n {5*vdd/6-0.4} 10.015n {5*vdd/6+0.4} 10.485n {5*vdd/6+0.4}
+ 10.515n {5*vdd/6-0.4} 10.985n {5*vdd/6-0.4} 11.015n {5*vdd/6+0.4} 11.485n {5*vdd/6+0.4}
+ 11.515n {5*vdd/6-0.4} 12.985n {5*vdd/6-0.4} 13.015n {5*vdd/6+0.4} 14.985n {5*vdd/6+0.4}
+ 15.015n {5*vdd/6-0.4} 15.985n {5*vdd/6-0.4} 16.015n {5*vdd/6+0.4} 16.485n {5*vdd/6+0.4}
+ 16.515n {5*vdd/6-0.4} 17.985n {5*vdd/6-0.4} 18.015n {5*vdd/6+0.4} 18.485n {5*vdd/6+0.4}
+ 18.515n {5*vdd/6-0.4} 18.985n {5*vdd/6-0.4} 19.015n {5*vdd/6+0.4} 19.985n {5*vdd/6+0.4}
+ 20.015n {5*vdd/6-0.4})
vinn txn_source 0 pwl(0 {5*vdd/6+0.4} 3.985n {5*vdd/6+0.4} 4.015n {5*vdd/6-0.4} 4.485n {5*vdd/6-0.4}
+ 4.515n {5*vdd/6+0.4} 6.985n {5*vdd/6+0.4} 7.015n {5*vdd/6-0.4} 7.985n {5*vdd/6-0.4}
+ 8.015n {5*vdd/6+0.4} 9.985n {5*vdd/6+0.4} 10.015n {5*vdd/6-0.4} 10.485n {5*vdd/6-0.4}
+ 10.515n {5*vdd/6+0.4} 10.985n {5*vdd/6+0.4} 11.015n {5*vdd/6-0.4} 11.485n {5*vdd/6-0.4}
+ 11.515n {5*vdd/6+0.4} 12.985n {5*vdd/6+0.4} 13.015n {5*vdd/6-0.4} 14.985n {5*vdd/6-0.4}
+ 15.015n {5*vdd/6+0.4} 15.985n {5*vdd/6+0.4} 16.015n {5*vdd/6-0.4} 16.485n {5*vdd/6-0.4}
+ 16.515n {5*vdd/6+0.4} 17.985n {5*vdd/6+0.4} 18.015n {5*vdd/6-0.4} 18.485n {5*vdd/6-0.4}
+ 18.515n {5*vdd/6+0.4} 18.985n {5*vdd/6+0.4} 19.015n {5*vdd/6-0.4} 19.985n {5*vdd/6-0.4}
+ 20.015n {5*vdd/6+0.4})
rinp txp_source txp 50
rinn txn_source txn 50
xchannel txp txn rxp rxn channel

* front end, then both summers in calibration
xfront rxp rxn cp cn nb vdd 0 front_end
vcal cal 0 {vdd}
xa cp cn cal nb ck s2p s2n s3p s3n s4p s4n
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5
+ lev_q0 lev_q1 lev_q2 lev_q3 lev_q4 lev_q5 lev_qb0 lev_qb1 lev_qb2 lev_qb3 lev_qb4 lev_qb5
+ dq dqb eq eqb sump sumn vdd 0 summing_core
xb cp cn sumpb sumnb cal nb vdd 0 summer

* Slicer clocks are held low, so the slicers load the summing node without
* kicking it and only the input can move it.
vck ck 0 0

* taps at the codes that the tt lane trained (h2 24, h3 28, h4 30, dLev 14),
* with fixed signs
vs2p s2p 0 {vdd}
vs2n s2n 0 0
vs3p s3p 0 0
vs3n s3n 0 {vdd}
vs4p s4p 0 {vdd}
vs4n s4n 0 0

* Only the DC code is loaded, so the other DACs' switches are held from sources
* as their loaded registers would hold them.
.include $ROOT/benches/held_code.sp
xh2_code h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5 0 held_code value=24
xh3_code h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5 0 held_code value=28
xh4_code h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5 0 held_code value=30
xlev_code lev_q0 lev_q1 lev_q2 lev_q3 lev_q4 lev_q5 lev_qb0 lev_qb1 lev_qb2 lev_qb3 lev_qb4 lev_qb5 0 held_code value=14

* DC tap at code 32, then 33 from a register load at 34.3 ns, with the input
* still. A first load at 1 ns puts the register on its pins, since at ff a register
* did not keep the state that .ic gave it.
vdc0 dc0_source 0 pwl(0 0 33.8n 0 33.83n {vdd})
rdc0 dc0_source dc_0 200
vdc_1 dc_1 0 0
vdc_2 dc_2 0 0
vdc_3 dc_3 0 0
vdc_4 dc_4 0 0
vdc_5 dc_5 0 {vdd}
xdc_register dc_0 dc_1 dc_2 dc_3 dc_4 dc_5 ld dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5 vdd 0 code_register
vld ld_source 0 pwl(0 0 0.98n 0 1.02n {vdd} 1.98n {vdd} 2.02n 0 34.28n 0 34.32n {vdd})
rld ld_source ld 50
xwire_ld ld 0 cparasitic c=35f ; lda's route in rx_afe

* the DC register powers up holding code 32
.ic v(dc_q0)=0 v(dc_qb0)={vdd} v(dc_q1)=0 v(dc_qb1)={vdd} v(dc_q2)=0 v(dc_qb2)={vdd}
.ic v(dc_q3)=0 v(dc_qb3)={vdd} v(dc_q4)=0 v(dc_qb4)={vdd} v(dc_q5)={vdd} v(dc_qb5)=0

.control
set num_threads=1
option klu
optran 0 0 0 10n 1u 0
tran 5p 37n 0 20p
let summer = 1000*(v(sump)-v(sumn))

* feedthrough: half the swing of the summer output while the input moves,
* from before the first edge reaches the pads to 2.5 ns after the last
meas tran highest max summer from=14n to=33.5n
meas tran lowest min summer from=14n to=33.5n
let feedthrough_mv = (highest - lowest)/2

* one LSB of the DC tap, read before and after its load from 32 to 33; as in
* the dac bench an LSB is half the differential step of one code
meas tran before find summer at=34.2n
meas tran after find summer at=36.9n
let lsb_mv = abs(after - before)/2
let feedthrough_lsb = feedthrough_mv/lsb_mv

echo "feedthrough_mv = $&feedthrough_mv"
echo "lsb_mv = $&lsb_mv"
echo "feedthrough_lsb = $&feedthrough_lsb"
.endc
.end
