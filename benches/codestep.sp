* codestep bench
.param calv=0 robust_op=0
.csparam supply={vdd}
.csparam robust={robust_op}

vsupply vdd 0 {vdd}

* bias, and the CTLE output held at its common mode (0.712 VDD) through its load
xbias nb vdd 0 bias
vinp sp 0 {0.712*vdd}
vinn sn 0 {0.712*vdd}
rsp sp ip 440
rsn sn in 440
cwireip ip 0 29f ; 5 fF plus 120 um to both summers
cwirein in 0 29f ; as cwireip

* summer and taps, h2 steps from 31 to 32, h3 at 63 flips its sign at the end
vcal cal 0 {vdd*calv}
xnode ip in cal nb hi 0 s3p s3n hi 0
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5
+ sump sumn vdd 0 summing_node
xh2_register c0 c1 c2 c3 c4 c5 ld h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5 vdd 0 code_register
xh3_register hi hi hi hi hi hi ld h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5 vdd 0 code_register
xh4_register 0 0 0 0 0 hi ld h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5 vdd 0 code_register
xdc_register 0 0 0 0 0 hi ld dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5 vdd 0 code_register
csump sump 0 4f ; 20 um to the two slicers, outside the summing node
csumn sumn 0 4f ; as csump

* data and error slicers on cka
xdata sump sumn thd thd cka dq dqb vdd 0 slicer
xerror sump sumn thp thn cka eq eqb vdd 0 slicer

* dLev network at code 16, then 48 from the load at 17.6 ns
xlev_register 0 0 0 0 hi l5 ld lev_q0 lev_q1 lev_q2 lev_q3 lev_q4 lev_q5 lev_qb0 lev_qb1 lev_qb2 lev_qb3 lev_qb4 lev_qb5 vdd 0 code_register
xlevel thp thn lev_q0 lev_q1 lev_q2 lev_q3 lev_q4 lev_q5 lev_qb0 lev_qb1 lev_qb2 lev_qb3 lev_qb4 lev_qb5 hi 0 nb 0 tap_dac
xthreshold thp thn thd vdd 0 dlev_dac
cthp thp 0 15f ; 5 fF plus 50 um
cthn thn 0 15f ; as cthp
cthd thd 0 15f ; as cthp
vl5 l5 0 pwl(0 0 15.9n 0 15.94n {vdd})
cdq dq 0 12f ; guard, latch and demux inputs
cdqb dqb 0 5f
ceq eq 0 12f
ceqb eqb 0 5f

* sampling clock, 1 GHz through 50 ohm, rising through half the supply at 0.5 ns
vcka ckasource 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rcka ckasource cka 50
ccka cka 0 25f ; 5 fF plus 100 um

* register load as lda, 100 ps after every fourth cka edge from 1.5 ns
vld ldsource 0 pulse(0 {vdd} 1.58n 40p 40p 1.96n 4n)
rld ldsource ld 50
cld ld 0 35f ; five DAC registers plus 100 um

* codes from the logic 1.3 ns after the load at 5.6 ns, 31 to 32 with 30 ps
* between bits, low bits first so the pins pass through code 0
vhi hi 0 {vdd}
vc0 c0 0 pwl(0 {vdd} 6.90n {vdd} 6.94n 0)
vc1 c1 0 pwl(0 {vdd} 6.93n {vdd} 6.97n 0)
vc2 c2 0 pwl(0 {vdd} 6.96n {vdd} 7.00n 0)
vc3 c3 0 pwl(0 {vdd} 6.99n {vdd} 7.03n 0)
vc4 c4 0 pwl(0 {vdd} 7.02n {vdd} 7.06n 0)
vc5 c5 0 pwl(0 0 7.05n 0 7.09n {vdd})

* h3 decision through a guard, 100 ps after the cka edge at 16.5 ns
vd3 d3source 0 pwl(0 {vdd} 16.58n {vdd} 16.62n 0)
rd3 d3source d3 50
xguard3 d3 s3p s3n vdd 0 guard

* registers power up holding their first codes
.ic v(h2_q0)={vdd} v(h2_qb0)=0 v(h2_q1)={vdd} v(h2_qb1)=0 v(h2_q2)={vdd} v(h2_qb2)=0 v(h2_q3)={vdd} v(h2_qb3)=0 v(h2_q4)={vdd} v(h2_qb4)=0 v(h2_q5)=0 v(h2_qb5)={vdd}
.ic v(h3_q0)={vdd} v(h3_qb0)=0 v(h3_q1)={vdd} v(h3_qb1)=0 v(h3_q2)={vdd} v(h3_qb2)=0 v(h3_q3)={vdd} v(h3_qb3)=0 v(h3_q4)={vdd} v(h3_qb4)=0 v(h3_q5)={vdd} v(h3_qb5)=0
.ic v(h4_q0)=0 v(h4_qb0)={vdd} v(h4_q1)=0 v(h4_qb1)={vdd} v(h4_q2)=0 v(h4_qb2)={vdd} v(h4_q3)=0 v(h4_qb3)={vdd} v(h4_q4)=0 v(h4_qb4)={vdd} v(h4_q5)={vdd} v(h4_qb5)=0
.ic v(dc_q0)=0 v(dc_qb0)={vdd} v(dc_q1)=0 v(dc_qb1)={vdd} v(dc_q2)=0 v(dc_qb2)={vdd} v(dc_q3)=0 v(dc_qb3)={vdd} v(dc_q4)=0 v(dc_qb4)={vdd} v(dc_q5)={vdd} v(dc_qb5)=0
.ic v(lev_q0)=0 v(lev_qb0)={vdd} v(lev_q1)=0 v(lev_qb1)={vdd} v(lev_q2)=0 v(lev_qb2)={vdd} v(lev_q3)=0 v(lev_qb3)={vdd} v(lev_q4)={vdd} v(lev_qb4)=0 v(lev_q5)=0 v(lev_qb5)={vdd}

.control
set num_threads=1
* At ff, 1.14 V and 125 C optran stops with a collapsed step, while the plain
* operating point from the registers' .ic converges, so the crossed corners
* (robust_op) skip optran.
if robust = 0
  optran 0 0 0 10n 1u 0
end
tran 2p 19n 0 20p
let summer = 1000*(v(sump)-v(sumn))
let half = supply/2

* register delay at the load that takes 32
meas tran load_edge when v(ld)=$&half rise=3
meas tran bit_edge when v(h2_q5)=$&half rise=1
let ld_to_q_ps = 1e12*(bit_edge - load_edge)
set ld_to_q = $&ld_to_q_ps

* sign switch settling to 1% of its step, before the next sampling edge
meas tran sign_edge when v(s3p)=$&half fall=1
meas tran sign_start find summer at=16.45n
meas tran sign_final find summer at=17.45n
let band = abs(sign_final - sign_start)/100
let distance = abs(summer - sign_final)
meas tran sign_settled when distance=$&band cross=last from=16.5n to=17.45n
let sign_settle_ps = 1e12*(sign_settled - sign_edge)
let sign_step_mv = sign_final - sign_start
set sign_settle = $&sign_settle_ps
set sign_step = $&sign_step_mv

* dLev span over 32 codes, and its common mode against thd
let level = 1000*(v(thp)-v(thn))
let threshold_common = (v(thp)+v(thn))/2
meas tran level_low find level at=17.45n
meas tran level_high find level at=18.95n
meas tran threshold_cm_v find threshold_common at=17.45n
meas tran thd_v find v(thd) at=17.45n
let dlev_span_mv = abs(level_high - level_low)
set dlev_span = $&dlev_span_mv

* summing node at the sampling instants from 4.5 ns, 31 loaded until 9.5 ns
meas tran first_instant when v(cka)=$&half rise=5
set first = $&first_instant
linearize summer
let step = 2e-12
let values = vector(12)
let k = 0
while k < 12
  let index = floor(($first + k*1e-9)/step + 0.5)
  let values[k] = summer[index]
  let k = k + 1
end
print values
let before = values[2]
let after = values[11]
let code_step_glitch_mv = 0
let k = 0
while k < 12
  let expected = before
  if k > 5
    let expected = after
  end
  let error = abs(values[k] - expected)
  if error > code_step_glitch_mv
    let code_step_glitch_mv = error
  end
  let k = k + 1
end
let code_step_mv = after - before

echo "code_step_glitch_mv = $&code_step_glitch_mv"
echo "code_step_mv = $&code_step_mv"
echo "ld_to_q_ps = $ld_to_q"
echo "sign_settle_ps = $sign_settle"
echo "sign_step_mv = $sign_step"
echo "dlev_span_mv = $dlev_span"
.endc
.end
