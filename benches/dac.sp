* dac bench
* The drawn summing node is the bench's one cell. Its fixtures are schematic and
* included by the deck itself, so that a configuration lists only summing_node:
* the bias block (spice/bias.sp), which sets nb and follows the loads' rppd, and the
* code drive of its four DACs, sources through the code register driver's output
* resistance as in benches/held_code.sp (h2 stepped through every code, h3, h4 and
* dc held at code 32).
.include $ROOT/spice/bias.sp
.include $ROOT/benches/held_code.sp
.param sign=1
.csparam supply={vdd}

* supplies, the summer and its DACs metered apart
vsupply vdd 0 {vdd}
vmeter vdd vddsum 0

* bias, and the CTLE output as a source through its 440 ohm load, at the CTLE's
* output common mode (0.712 VDD, 0.85 V at tt)
xbias nb vdd 0 bias
vinp sp 0 dc {0.712*vdd} ac 0.5
vinn sn 0 dc {0.712*vdd} ac -0.5
rsp sp ip 440
rsn sn in 440
cwireip ip 0 29f ; 5 fF plus 120 um to both summers
cwirein in 0 29f ; as cwireip
vmeterp ip xp 0
vmetern in xn 0

* summer and taps in calibration (cal high) while the codes are swept
vcal cal 0 {vdd}
xnode xp xn cal nb sgn sgnb hi 0 hi 0
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5
+ sump sumn vddsum 0 summing_node
xh3_code h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5 0 held_code value=32
xh4_code h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5 0 held_code value=32
xdc_code dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5 0 held_code value=32
csump sump 0 18f ; two slicer inputs of 7 fF, plus 20 um to them outside the summing node
csumn sumn 0 18f ; as csump

* h2's code: vcode holds the code as a voltage (0 to 63), which the dc sweep steps,
* and each switch gate is its bit at vdd or 0 through the register driver's
* output resistance for code 0 (held_code.sp), the code of the ac run. The gates
* draw no current, so the operating points do not depend on the resistances.
vcode code 0 dc 0
bh2q0 h2_q0_source 0 v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
bh2q1 h2_q1_source 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bh2q2 h2_q2_source 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bh2q3 h2_q3_source 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bh2q4 h2_q4_source 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bh2q5 h2_q5_source 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bh2qb0 h2_qb0_source 0 v={vdd}-v(h2_q0_source)
bh2qb1 h2_qb1_source 0 v={vdd}-v(h2_q1_source)
bh2qb2 h2_qb2_source 0 v={vdd}-v(h2_q2_source)
bh2qb3 h2_qb3_source 0 v={vdd}-v(h2_q3_source)
bh2qb4 h2_qb4_source 0 v={vdd}-v(h2_q4_source)
bh2qb5 h2_qb5_source 0 v={vdd}-v(h2_q5_source)
rh2q0 h2_q0_source h2_q0 2805
rh2q1 h2_q1_source h2_q1 2805
rh2q2 h2_q2_source h2_q2 2805
rh2q3 h2_q3_source h2_q3 2805
rh2q4 h2_q4_source h2_q4 1480
rh2q5 h2_q5_source h2_q5 700
rh2qb0 h2_qb0_source h2_qb0 1296
rh2qb1 h2_qb1_source h2_qb1 1296
rh2qb2 h2_qb2_source h2_qb2 1296
rh2qb3 h2_qb3_source h2_qb3 1296
rh2qb4 h2_qb4_source h2_qb4 663
rh2qb5 h2_qb5_source h2_qb5 337

* h2's sign through the 50 ohm of its driver
vhi hi 0 {vdd}
vsgn sgnsource 0 {vdd*sign}
vsgnb sgnbsource 0 {vdd*(1-sign)}
rsgn sgnsource sgn 50
rsgnb sgnbsource sgnb 50

.control
set num_threads=1

* A dc sweep of all 64 codes for each sign, every code at its operating point.
let read = vector(128)
let summer_cm_v = 0
let supply_ma = 0
let sweep = 0
while sweep < 2
  if sweep eq 1
    alter vsgn dc=0
    alter vsgnb dc=$&supply
  end
  dc vcode 0 63 1
  let summer = 1000*(v(sump)-v(sumn))
  let k = 0
  while k < 64
    let read[64*sweep + k] = summer[k]
    let k = k + 1
  end
  if sweep eq 0
    let common = (v(sump)+v(sumn))/2
    let current = 1000*i(vmeter)
    let summer_cm_v[0] = common[32]
    let supply_ma[0] = current[32]
  end
  let sweep = sweep + 1
end

* full scale is half the differential span, each sign on its own; an LSB is one
* unit current in a load, so adjacent codes differ by two
let high = read[0,63]
let low = read[64,127]
let span_high = abs(high[63]-high[0])/2
let span_low = abs(low[63]-low[0])/2
let full_scale_mv = span_high
if span_low < span_high
  let full_scale_mv = span_low
end
let lsb_mv = full_scale_mv/63
let rising_high = (high[63]-high[0])/abs(high[63]-high[0])
let rising_low = (low[63]-low[0])/abs(low[63]-low[0])
let min_step_mv = 1e9
let k = 0
while k < 63
  let step_high = (high[k+1]-high[k])*rising_high
  let step_low = (low[k+1]-low[k])*rising_low
  if step_high < min_step_mv
    let min_step_mv = step_high
  end
  if step_low < min_step_mv
    let min_step_mv = step_low
  end
  let k = k + 1
end
print read

echo "full_scale_mv = $&full_scale_mv"
echo "min_step_mv = $&min_step_mv"
echo "lsb_mv = $&lsb_mv"
echo "summer_cm_v = $&summer_cm_v"
echo "supply_ma = $&supply_ma"

* mission mode (cal low), small-signal gain and input capacitance, with h2 at code 0
* and its sign low, as the sweep leaves them
alter vcal dc=0
ac dec 20 1meg 10g
let gain = abs((v(sump)-v(sumn))/(v(xp)-v(xn)))
let admittance = i(vmeterp)/v(xp)
let capacitance = 1e15*imag(admittance)/(2*pi*frequency)
meas ac summer_gain find gain at=1meg
meas ac summer_cin_ff find capacitance at=1g
.endc
.end
