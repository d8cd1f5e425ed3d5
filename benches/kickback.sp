* kickback bench
* The deck includes its own fixtures around the slicers, so that a configuration can
* list slicer alone: the extracted summing node (build/extracted/summing_node_merged.spice,
* written by make extracted), the dLev network (spice/dlev_dac.sp), the bias block
* (spice/bias.sp) and the held code registers (spice/held_register.sp).
.include $ROOT/build/extracted/summing_node_merged.spice
.include $ROOT/spice/dlev_dac.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/held_register.sp
.csparam supply={vdd}

* supplies
vsupply vdd 0 {vdd}

* The CTLE output as a source through its 440 ohm load, at the CTLE's output
* common mode (0.712 VDD), 20 mV differential for the first two edges and
* -20 mV for the last two, so each slicer decides both ways
.param common={0.712*vdd} half_mv=10m
vinp sp 0 pwl(0 {common + half_mv} 3.6n {common + half_mv} 3.64n {common - half_mv})
vinn sn 0 pwl(0 {common - half_mv} 3.6n {common - half_mv} 3.64n {common + half_mv})
rsp sp ip 440
rsn sn in 440
cwireip ip 0 29f ; 5 fF plus 120 um to both summers
cwirein in 0 29f ; as cwireip

* bias and summer in mission mode, every code register held at code 32
xbias nb vdd 0 bias
xnode ip in 0 nb vdd 0 0 vdd vdd 0
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5
+ sump sumn vdd 0 summing_node
csump sump 0 4f ; 20 um to the two slicers, outside the summing node
csumn sumn 0 4f ; as csump
xh2_register 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5 vdd 0 held_register
xh3_register 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5 vdd 0 held_register
xh4_register 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5 vdd 0 held_register
xdc_register 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5 vdd 0 held_register

* The dLev network carries no DAC current here, so the error slicer's threshold
* is near zero like the data slicer's. Both then decide alike and their kicks add.
xthreshold thp thn thd vdd 0 dlev_dac
cthp thp 0 15f ; 5 fF plus 50 um
cthn thn 0 15f ; 5 fF plus 50 um
cthd thd 0 15f ; 5 fF plus 50 um

* Both slicers of the detector, clocked at 1 GHz through 50 ohm with 40 ps edges.
* The clock idles low for 2 ns before each pair of edges, so the summer is read
* quiet just before the first edge of the pair and again at the second, the
* next sampling instant of this summing node.
vclock cksource 0 pwl(0 0 2.0n 0 2.04n {vdd} 2.5n {vdd} 2.54n 0 3.0n 0 3.04n {vdd} 3.5n {vdd} 3.54n 0
+ 5.0n 0 5.04n {vdd} 5.5n {vdd} 5.54n 0 6.0n 0 6.04n {vdd})
rclock cksource ck 50
cck ck 0 15f ; 5 fF plus 50 um
xdata sump sumn thd thd ck dq dqb vdd 0 slicer
xerror sump sumn thp thn ck eq eqb vdd 0 slicer
cdq dq 0 68f ; guard 17 fF, two dlatch inputs 17 fF and a demux latch 9 fF, plus 100 um
cdqb dqb 0 10f ; 5 fF plus 25 um
ceq eq 0 30f ; demux input, 9 fF, plus 80 um
ceqb eqb 0 10f ; 5 fF plus 25 um

* the bias at its working point and the DAC steering nodes near theirs (see the offset bench)
.nodeset v(nb)=0.42 v(sump)={0.7*vdd} v(sumn)={0.7*vdd}
.nodeset v(xnode.xh2_ia)={0.47*vdd} v(xnode.xh2_ib)={0.47*vdd}
.nodeset v(xnode.xh3_ia)={0.47*vdd} v(xnode.xh3_ib)={0.47*vdd} v(xnode.xh4_ia)={0.47*vdd}
.nodeset v(xnode.xh4_ib)={0.47*vdd} v(xnode.xdc_ia)={0.47*vdd} v(xnode.xdc_ib)={0.47*vdd}

.option method=gear
.control
set num_threads=1
option klu
tran 2p 6.1n 0 10p

let half = supply/2
let summer = v(sump) - v(sumn)
let middle = (v(sump) + v(sumn))/2
let apart = abs(v(xdata.op) - v(xdata.on))
meas tran first_edge when v(ck)=$&half rise=1
meas tran first_next when v(ck)=$&half rise=2
meas tran second_edge when v(ck)=$&half rise=3
meas tran second_next when v(ck)=$&half rise=4

* quiet summer just before each pair's first clock ramp
let first_quiet_at = first_edge - 0.05n
let second_quiet_at = second_edge - 0.05n
meas tran first_quiet find summer at=$&first_quiet_at
meas tran second_quiet find summer at=$&second_quiet_at
meas tran first_quiet_cm find middle at=$&first_quiet_at
meas tran second_quiet_cm find middle at=$&second_quiet_at

* The aperture ends when the data slicer's latch nodes are VDD/2 apart.
meas tran first_resolved when apart=$&half rise=1 td=$&first_edge
meas tran second_resolved when apart=$&half rise=1 td=$&second_edge

* disturbance against the quiet summer: peaks in the aperture and over the
* period, and what is left at the next sampling edge
let shift = summer - first_quiet
let shift_cm = middle - first_quiet_cm
meas tran first_aperture_high max shift from=$&first_edge to=$&first_resolved
meas tran first_aperture_low min shift from=$&first_edge to=$&first_resolved
meas tran first_period_high max shift from=$&first_edge to=$&first_next
meas tran first_period_low min shift from=$&first_edge to=$&first_next
meas tran first_cm_high max shift_cm from=$&first_edge to=$&first_next
meas tran first_cm_low min shift_cm from=$&first_edge to=$&first_next
meas tran first_left find shift at=$&first_next
let shift = summer - second_quiet
let shift_cm = middle - second_quiet_cm
meas tran second_aperture_high max shift from=$&second_edge to=$&second_resolved
meas tran second_aperture_low min shift from=$&second_edge to=$&second_resolved
meas tran second_period_high max shift from=$&second_edge to=$&second_next
meas tran second_period_low min shift from=$&second_edge to=$&second_next
meas tran second_cm_high max shift_cm from=$&second_edge to=$&second_next
meas tran second_cm_low min shift_cm from=$&second_edge to=$&second_next
meas tran second_left find shift at=$&second_next

* both decisions read just before the next edge
let first_read = first_next - 0.05n
let second_read = second_next - 0.05n
meas tran first_data find v(dq) at=$&first_read
meas tran second_data find v(dq) at=$&second_read
meas tran first_error find v(eq) at=$&first_read
meas tran second_error find v(eq) at=$&second_read
let decisions_right = (first_data gt half) & (second_data lt half) & (first_error gt half) & (second_error lt half)

let peaks = vector(4)
let peaks[0] = abs(first_aperture_high)
let peaks[1] = abs(first_aperture_low)
let peaks[2] = abs(second_aperture_high)
let peaks[3] = abs(second_aperture_low)
let kick_aperture_mv = 1000*vecmax(peaks)
let peaks[0] = abs(first_period_high)
let peaks[1] = abs(first_period_low)
let peaks[2] = abs(second_period_high)
let peaks[3] = abs(second_period_low)
let kick_peak_mv = 1000*vecmax(peaks)
let peaks[0] = abs(first_cm_high)
let peaks[1] = abs(first_cm_low)
let peaks[2] = abs(second_cm_high)
let peaks[3] = abs(second_cm_low)
let kick_cm_peak_mv = 1000*vecmax(peaks)
let kick_left_first_mv = 1000*first_left
let kick_left_second_mv = 1000*second_left
let kick_left_mv = 1000*abs(first_left)
if abs(second_left) gt abs(first_left)
  let kick_left_mv = 1000*abs(second_left)
end
let summer_mv = 1000*first_quiet

* A decision the wrong way would leave the residue of another kick, so the
* judged figure then reads far over any limit.
if decisions_right eq 0
  let kick_left_mv = 999
end
echo "decisions_right = $&decisions_right"
echo "summer_mv = $&summer_mv"
echo "kick_aperture_mv = $&kick_aperture_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_cm_peak_mv = $&kick_cm_peak_mv"
echo "kick_left_first_mv = $&kick_left_first_mv"
echo "kick_left_second_mv = $&kick_left_second_mv"
echo "kick_left_mv = $&kick_left_mv"

* ngspice's own counts and CPU for this run
rusage all
shell sh $ROOT/benches/deck_cpu.sh
.endc
