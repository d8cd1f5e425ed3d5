* dac bench
.param period=0.8n start={2*period} calv=1 sign=1
.csparam period={period}
.csparam start={start}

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

* summer and taps, h2 swept through its register, h3, h4 and dc held at code 32
vcal cal 0 {vdd*calv}
xnode xp xn cal nb sgn sgnb hi 0 hi 0
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5
+ sump sumn vddsum 0 summing_node
xh2_register c0 c1 c2 c3 c4 c5 ld h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5 vddsum 0 code_register
.include $ROOT/benches/held_code.sp
xh3_code h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5 0 held_code value=32
xh4_code h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5 0 held_code value=32
xdc_code dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5 0 held_code value=32
csump sump 0 18f ; two slicer inputs of 7 fF, plus 20 um to them outside the summing node
csumn sumn 0 18f ; as csump

* codes count up once a period, one sweep for each sign
vhi hi 0 {vdd}
vc0 c0 0 pulse(0 {vdd} {start+period} 30p 30p {period-30p} {2*period})
vc1 c1 0 pulse(0 {vdd} {start+2*period} 30p 30p {2*period-30p} {4*period})
vc2 c2 0 pulse(0 {vdd} {start+4*period} 30p 30p {4*period-30p} {8*period})
vc3 c3 0 pulse(0 {vdd} {start+8*period} 30p 30p {8*period-30p} {16*period})
vc4 c4 0 pulse(0 {vdd} {start+16*period} 30p 30p {16*period-30p} {32*period})
vc5 c5 0 pulse(0 {vdd} {start+32*period} 30p 30p {32*period-30p} {64*period})

* register load half a period after each code change
vld ldsource 0 pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
rld ldsource ld 50
cld ld 0 35f ; five DAC registers plus 100 um
vsgn sgnsource 0 {vdd*sign}
vsgnb sgnbsource 0 {vdd*(1-sign)}
rsgn sgnsource sgn 50
rsgnb sgnbsource sgnb 50

* h2's register powers up holding code 0
.ic v(h2_q0)=0 v(h2_qb0)={vdd} v(h2_q1)=0 v(h2_qb1)={vdd} v(h2_q2)=0 v(h2_qb2)={vdd}
.ic v(h2_q3)=0 v(h2_qb3)={vdd} v(h2_q4)=0 v(h2_qb4)={vdd} v(h2_q5)=0 v(h2_qb5)={vdd}

.control
set num_threads=1

* one sweep for each sign, each code read just before the next load edge
let read = vector(128)
let summer_cm_v = 0
let supply_ma = 0
let first = start
let span = period
let stop = first + 65*span
set stop = $&stop
let sweep = 0
while sweep < 2
  if sweep eq 1
    alterparam sign=0
    reset
  end
  optran 0 0 0 10n 1u 0
  tran 5p $stop 0 50p
  let summer = 1000*(v(sump)-v(sumn))
  let common = (v(sump)+v(sumn))/2
  let current = 1000*i(vmeter)
  linearize summer common current
  let step = 5e-12
  let k = 0
  while k < 64
    let index = floor((first + (k+1.5)*span - 20e-12)/step + 0.5)
    let read[64*sweep + k] = summer[index]
    if sweep eq 0
      if k eq 32
        let summer_cm_v[0] = common[index]
        let supply_ma[0] = current[index]
      end
    end
    let k = k + 1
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

* mission mode, small-signal gain and input capacitance
alterparam calv=0
reset
optran 0 0 0 10n 1u 0
ac dec 20 1meg 10g
let gain = abs((v(sump)-v(sumn))/(v(xp)-v(xn)))
let admittance = i(vmeterp)/v(xp)
let capacitance = 1e15*imag(admittance)/(2*pi*frequency)
meas ac summer_gain find gain at=1meg
meas ac summer_cin_ff find capacitance at=1g
.endc
.end
