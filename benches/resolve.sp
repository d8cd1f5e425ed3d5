* resolve bench
* The dLev network (spice/dlev_dac.sp) is a fixture that the deck includes itself,
* so that a configuration can list slicer alone.
.include $ROOT/spice/dlev_dac.sp
.csparam supply={vdd}

* supplies
vsupply vdd 0 {vdd}

* The summer as a source at its output common mode (0.7 VDD) through its output
* impedance: the 310 ohm loads and 170 fF, read from an ac run of the extracted
* summing node in mission mode at tt (264 - j83 ohm at 1 GHz). The differential
* is -1, +1 and -1 mV in the three clock periods, changing 0.3 ns before each
* rising edge, so the two timed decisions each overturn the one before.
.param common={0.7*vdd} half_mv=0.5m
vinp sp 0 pwl(0 {common - half_mv} 1.2n {common - half_mv} 1.22n {common + half_mv}
+ 2.2n {common + half_mv} 2.22n {common - half_mv})
vinn sn 0 pwl(0 {common + half_mv} 1.2n {common + half_mv} 1.22n {common - half_mv}
+ 2.2n {common - half_mv} 2.22n {common + half_mv})
rsp sp inp 310
rsn sn inn 310
csummerp inp 0 170f
csummern inn 0 170f
cslicerp inp 0 11f ; error slicer input 7 fF plus 20 um
cslicern inn 0 11f ; as cslicerp

* thresholds at the dLev network's common mode, as for the data slicer
xthreshold thp thn thd vdd 0 dlev_dac
cthp thp 0 15f ; 5 fF plus 50 um
cthn thn 0 15f ; 5 fF plus 50 um
cthd thd 0 15f ; 5 fF plus 50 um

* the data slicer, clocked at 1 GHz through 50 ohm with 40 ps edges
vclock cksource 0 pwl(0 0 0.5n 0 0.54n {vdd} 1.0n {vdd} 1.04n 0 1.5n 0 1.54n {vdd}
+ 2.0n {vdd} 2.04n 0 2.5n 0 2.54n {vdd})
rclock cksource ck 50
cck ck 0 15f ; 5 fF plus 50 um
xdut inp inn thd thd ck q qb vdd 0 slicer
cq q 0 68f ; guard 17 fF, two dlatch inputs 17 fF and a demux latch 9 fF, plus 100 um
cqb qb 0 10f ; 5 fF plus 25 um

.nodeset v(q)=0 v(qb)={vdd}
.option method=gear
.control
set num_threads=1
option klu
tran 2p 3.45n 0 5p

* Resolved when the latch nodes are VDD/2 apart, timed from the clock pin's
* VDD/2 crossing; the first period only sets q low.
let half = supply/2
let apart = abs(v(xdut.op) - v(xdut.on))
meas tran rise_edge when v(ck)=$&half rise=2
meas tran fall_edge when v(ck)=$&half rise=3
meas tran rise_apart when apart=$&half rise=1 td=$&rise_edge
meas tran fall_apart when apart=$&half rise=1 td=$&fall_edge
let resolve_rise_ps = 1e12*(rise_apart - rise_edge)
let resolve_fall_ps = 1e12*(fall_apart - fall_edge)
let resolve_ps = resolve_rise_ps
if resolve_fall_ps gt resolve_ps
  let resolve_ps = resolve_fall_ps
end

* Clock to q only where q follows the input, since a 1 mV decision against the
* slicer's own offset leaves q where it was. q is read just before the next
* rising edge, since at ss it crosses VDD/2 more than 0.4 ns after its own.
let rise_read = rise_edge + 0.9n
let fall_read = fall_edge + 0.9n
meas tran q_rise find v(q) at=$&rise_read
meas tran q_fall find v(q) at=$&fall_read
let decisions_right = (q_rise gt half) & (q_fall lt half)
echo "decisions_right = $&decisions_right"
echo "resolve_rise_ps = $&resolve_rise_ps"
echo "resolve_fall_ps = $&resolve_fall_ps"
echo "resolve_ps = $&resolve_ps"
if decisions_right
  meas tran q_up when v(q)=$&half rise=1 td=$&rise_edge
  meas tran q_down when v(q)=$&half fall=1 td=$&fall_edge
  let clock_to_q_ps = 1e12*(q_up - rise_edge)
  if 1e12*(q_down - fall_edge) gt clock_to_q_ps
    let clock_to_q_ps = 1e12*(q_down - fall_edge)
  end
  echo "clock_to_q_ps = $&clock_to_q_ps"
end

* ngspice's own counts and CPU for this run
rusage all
shell sh $ROOT/benches/deck_cpu.sh
.endc
