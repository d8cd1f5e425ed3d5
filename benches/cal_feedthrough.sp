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
+ h2_0 h2_1 h2_2 h2_3 h2_4 h2_5
+ h3_0 h3_1 h3_2 h3_3 h3_4 h3_5
+ h4_0 h4_1 h4_2 h4_3 h4_4 h4_5
+ dc_0 dc_1 dc_2 dc_3 dc_4 dc_5
+ lev_0 lev_1 lev_2 lev_3 lev_4 lev_5
+ ld dq dqb eq eqb sump sumn vdd 0 summing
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
vh2_0 h2_0 0 0
vh2_1 h2_1 0 0
vh2_2 h2_2 0 0
vh2_3 h2_3 0 {vdd}
vh2_4 h2_4 0 {vdd}
vh2_5 h2_5 0 0
vh3_0 h3_0 0 0
vh3_1 h3_1 0 0
vh3_2 h3_2 0 {vdd}
vh3_3 h3_3 0 {vdd}
vh3_4 h3_4 0 {vdd}
vh3_5 h3_5 0 0
vh4_0 h4_0 0 0
vh4_1 h4_1 0 {vdd}
vh4_2 h4_2 0 {vdd}
vh4_3 h4_3 0 {vdd}
vh4_4 h4_4 0 {vdd}
vh4_5 h4_5 0 0
vlev_0 lev_0 0 0
vlev_1 lev_1 0 {vdd}
vlev_2 lev_2 0 {vdd}
vlev_3 lev_3 0 {vdd}
vlev_4 lev_4 0 0
vlev_5 lev_5 0 0

* DC tap at code 32, then 33 from a register load at 34.3 ns, with the input
* still. A first load at 1 ns puts every register on its pins, since at ff one
* did not keep the state that .ic gave it.
vdc0 dc0_source 0 pwl(0 0 33.8n 0 33.83n {vdd})
rdc0 dc0_source dc_0 200
vdc_1 dc_1 0 0
vdc_2 dc_2 0 0
vdc_3 dc_3 0 0
vdc_4 dc_4 0 0
vdc_5 dc_5 0 {vdd}
vld ld_source 0 pwl(0 0 0.98n 0 1.02n {vdd} 1.98n {vdd} 2.02n 0 34.28n 0 34.32n {vdd})
rld ld_source ld 50
xwire_ld ld 0 cparasitic c=35f ; lda's route in rx_afe

* registers power up holding their first codes
.ic v(xa.xh2.q0)=0 v(xa.xh2.qb0)={vdd} v(xa.xh2.q1)=0 v(xa.xh2.qb1)={vdd} v(xa.xh2.q2)=0 v(xa.xh2.qb2)={vdd}
.ic v(xa.xh2.q3)={vdd} v(xa.xh2.qb3)=0 v(xa.xh2.q4)={vdd} v(xa.xh2.qb4)=0 v(xa.xh2.q5)=0 v(xa.xh2.qb5)={vdd}
.ic v(xa.xh3.q0)=0 v(xa.xh3.qb0)={vdd} v(xa.xh3.q1)=0 v(xa.xh3.qb1)={vdd} v(xa.xh3.q2)={vdd} v(xa.xh3.qb2)=0
.ic v(xa.xh3.q3)={vdd} v(xa.xh3.qb3)=0 v(xa.xh3.q4)={vdd} v(xa.xh3.qb4)=0 v(xa.xh3.q5)=0 v(xa.xh3.qb5)={vdd}
.ic v(xa.xh4.q0)=0 v(xa.xh4.qb0)={vdd} v(xa.xh4.q1)={vdd} v(xa.xh4.qb1)=0 v(xa.xh4.q2)={vdd} v(xa.xh4.qb2)=0
.ic v(xa.xh4.q3)={vdd} v(xa.xh4.qb3)=0 v(xa.xh4.q4)={vdd} v(xa.xh4.qb4)=0 v(xa.xh4.q5)=0 v(xa.xh4.qb5)={vdd}
.ic v(xa.xdc.q0)=0 v(xa.xdc.qb0)={vdd} v(xa.xdc.q1)=0 v(xa.xdc.qb1)={vdd} v(xa.xdc.q2)=0 v(xa.xdc.qb2)={vdd}
.ic v(xa.xdc.q3)=0 v(xa.xdc.qb3)={vdd} v(xa.xdc.q4)=0 v(xa.xdc.qb4)={vdd} v(xa.xdc.q5)={vdd} v(xa.xdc.qb5)=0
.ic v(xa.xlevel.q0)=0 v(xa.xlevel.qb0)={vdd} v(xa.xlevel.q1)={vdd} v(xa.xlevel.qb1)=0 v(xa.xlevel.q2)={vdd} v(xa.xlevel.qb2)=0
.ic v(xa.xlevel.q3)={vdd} v(xa.xlevel.qb3)=0 v(xa.xlevel.q4)=0 v(xa.xlevel.qb4)={vdd} v(xa.xlevel.q5)=0 v(xa.xlevel.qb5)={vdd}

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
