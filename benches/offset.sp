* offset bench
* The deck includes its own fixtures around the slicers, so that a configuration can
* list slicer alone: the extracted summing node (build/extracted/summing_node_merged.spice,
* written by make extracted), the dLev network (spice/dlev_dac.sp), the bias block
* (spice/bias.sp) and the code drive (spice/held_register.sp, benches/code_tie.sp).
* Where a configuration lists any of these as cells, its own netlist replaces the include.
.include $ROOT/build/extracted/summing_node_merged.spice
.include $ROOT/spice/dlev_dac.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/held_register.sp
.include $ROOT/benches/code_tie.sp
.param robust_op=0
.csparam supply={vdd}
.csparam robust={robust_op}

* supplies
vsupply vdd 0 {vdd}

* bias and summer in calibration, input pair held at the CTLE's common mode
xbias nb vdd 0 bias
vcmin cmin 0 {0.83*vdd}
rinp cmin ip 300
rinn cmin in 300
xnode ip in vdd nb vdd 0 0 vdd vdd 0
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5
+ sump sumn vdd 0 summing_node
csump sump 0 4f ; 20 um to the two slicers, outside the summing node
csumn sumn 0 4f ; as csump

* code registers, h2, h3 and h4 held at code 32 with a fixed sign, the DC tap's
* storage nodes tied by its code under search
xh2_register 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0
+ h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5 vdd 0 held_register
xh3_register 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0
+ h3_q0 h3_q1 h3_q2 h3_q3 h3_q4 h3_q5 h3_qb0 h3_qb1 h3_qb2 h3_qb3 h3_qb4 h3_qb5 vdd 0 held_register
xh4_register 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0
+ h4_q0 h4_q1 h4_q2 h4_q3 h4_q4 h4_q5 h4_qb0 h4_qb1 h4_qb2 h4_qb3 h4_qb4 h4_qb5 vdd 0 held_register
xdc_tie dc_s0 dc_s1 dc_s2 dc_s3 dc_s4 dc_s5 dc_sb0 dc_sb1 dc_sb2 dc_sb3 dc_sb4 dc_sb5 vdd 0 code_tie value=32
xdc_register dc_s0 dc_s1 dc_s2 dc_s3 dc_s4 dc_s5 dc_sb0 dc_sb1 dc_sb2 dc_sb3 dc_sb4 dc_sb5 0
+ dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 dc_qb1 dc_qb2 dc_qb3 dc_qb4 dc_qb5 vdd 0 held_register

* Each code read after the search moves the DC register's ties with alter at a
* stop, and the summer is read 0.74 ns later. An operating point for each code
* would scatter the reads by reltol, so the run carries the circuit to each
* code in a quiet transient. The held register's gates move at the stop, and
* the summer then settles with a time constant of about 0.1 ns. Reads 0.74 ns
* after the stop give every sample the trim code of reads 1.24 ns after it,
* with the residual within 6 uV at tt, 33 uV at ss and 3 uV at ff.
.param first_read=7.0n settle=0.5n read_step={0.24n+settle}
.csparam first_read={first_read}
.csparam read_step={read_step}

* thresholds at the dLev network's common mode; the error slicer is load only
xthreshold thp thn thd vdd 0 dlev_dac
cthp thp 0 15f ; 5 fF plus 50 um
cthn thn 0 15f ; 5 fF plus 50 um
cthd thd 0 15f ; 5 fF plus 50 um

* known differential for the search, 10 kohm against the 310 ohm loads, so
* plus and minus 2.4 V reach about 74 mV at the summer at tt and 52 mV at ff.
* With 1.56 V the search reached only 34 mV at ff, short of one sample's
* untrimmed offset with the drawn slicer.
vxp xp 0 {0.75*vdd}
vxn xn 0 {0.75*vdd}
rxp xp sump 10k
rxn xn sumn 10k

* slicers, clocked at 1 GHz through 50 ohm with 40 ps edges, seven decisions
vclock cksource 0 pwl(0 0 0.5n 0 0.54n {vdd} 1.0n {vdd} 1.04n 0 1.5n 0 1.54n {vdd} 2.0n {vdd} 2.04n 0
+ 2.5n 0 2.54n {vdd} 3.0n {vdd} 3.04n 0 3.5n 0 3.54n {vdd} 4.0n {vdd} 4.04n 0 4.5n 0 4.54n {vdd}
+ 5.0n {vdd} 5.04n 0 5.5n 0 5.54n {vdd} 6.0n {vdd} 6.04n 0 6.5n 0 6.54n {vdd} 7.0n {vdd} 7.04n 0)
rclock cksource ck 50
cck ck 0 15f ; 5 fF plus 50 um
xdata sump sumn thd thd ck dq dqb vdd 0 slicer
xerror sump sumn thd thd ck eq eqb vdd 0 slicer
cdq dq 0 68f ; guard 17 fF, two dlatch inputs 17 fF and a demux latch 9 fF, plus 100 um
cdqb dqb 0 10f ; 5 fF plus 25 um
ceq eq 0 30f ; demux input, 9 fF, plus 80 um
ceqb eqb 0 10f ; 5 fF plus 25 um

* the bias at its working point and the slicers in a settled state
.nodeset v(nb)=0.42 v(sump)={0.7*vdd} v(sumn)={0.7*vdd}
.nodeset v(dq)=0 v(dqb)={vdd} v(eq)=0 v(eqb)={vdd}

* Without the DAC steering nodes about half the mismatch samples fell back to
* gmin stepping, 2,400 Newton iterations against 60 (see the dac bench).
.nodeset v(xnode.xh2_ia)={0.47*vdd} v(xnode.xh2_ib)={0.47*vdd}
.nodeset v(xnode.xh3_ia)={0.47*vdd} v(xnode.xh3_ib)={0.47*vdd} v(xnode.xh4_ia)={0.47*vdd}
.nodeset v(xnode.xh4_ib)={0.47*vdd} v(xnode.xdc_ia)={0.47*vdd} v(xnode.xdc_ib)={0.47*vdd}

* Gear integration and a 20 ps largest step: with the trapezoidal rule a few
* mismatch samples at ff stopped with a collapsed timestep just after a clock
* edge, and with Gear and 50 ps one sample at tt did. With 30 or 40 ps the
* slicer's threshold moves enough to flip a decision near it (ss sample 2),
* while 10, 15 and 20 ps agree.
.option noinit method=gear
.control
set num_threads=1
option klu
* the crossed corners' operating point
if robust > 0
  optran 0 0 0 10n 1u 0
end

* Vectors made after an analysis belong to its plot and vanish with the next
* one, so every vector the search carries is made here first.
let middle = 0.75*supply
let decisions = 7
let span = 2.4
let lo = -span
let hi = span
let x = 0
let level = vector(7)
let answer = vector(7)
let summer = vector(7)
let k = 0
let q = 0
let vp = 0
let vn = 0
let next = 0
let untrimmed = vector(2)
let vos = 0
let ones_low = 1
let zeros_high = -1
let resolution_mv = 0
compose weight values 1 2 4 8 16 32
let known = vector(64)*0
let known_value = vector(64)*0
let reads = 0
let code = 32
let level_now = 0
let to_vdd = 0
let to_vss = 0
let step = 0.003
let low = 0
let pair = 0
let bit = 0
let bracketed = 0
let trim_code = -1
let residual_mv = 999
let offset_mv = 999
let above = 0
let below = 0
let when = 0

* Successive approximation on the injected differential inside one run: the
* run stops as each falling clock edge begins, reads the decision from the
* data slicer's latch nodes and sets the next level, since a reset and a new
* operating point for every step cost most of the bench's time. The stop lands
* on the edge's own breakpoint, where the time step restarts small anyway. A
* one means the summer is above the threshold (on below op).
* The SR stage is not read here. On the extracted slicer at ss its q crossed
* VDD/2 only about 545 ps after the clock edge with 18 mV at the input, after
* the falling edge, so a read of q took the previous decision.
let tstop = first_read + 4*read_step + 0.1e-9
set tstop = $&tstop
stop when time > 1.0n
tran 5p $tstop 0 20p

* untrimmed summer at code 32 with nothing injected, from the operating point
* that starts the run
let untrimmed[0] = v(sump)[0] - v(sumn)[0]
let known[32] = 1
let known_value[32] = untrimmed[0]

while k lt decisions
  let q = v(xdata.op)[length(v(xdata.op)) - 1] - v(xdata.on)[length(v(xdata.on)) - 1]
  let level[k] = x
  if q gt 0
    let answer[k] = 1
    let hi = x
  else
    let answer[k] = 0
    let lo = x
  end
  let x = (lo + hi)/2
  if k eq decisions - 1
    let x = 0
  end
  let vp = middle + x/2
  let vn = middle - x/2
  alter vxp dc = $&vp
  alter vxn dc = $&vn
  let k = k + 1
  if k lt decisions
    delete all
    let next = 1.0e-9 + k*1e-9
    stop when time > $&next
    resume
  end
end

* threshold: between the lowest summer that gave a one and the highest that
* gave a zero, each read 20 ps before its sampling edge
let k = 0
while k lt decisions
  let when = 0.5e-9 + k*1e-9
  meas tran sk find v(sump) at=$&when
  meas tran nk find v(sumn) at=$&when
  let summer[k] = sk - nk
  if answer[k] eq 1
    if (summer[k] lt ones_low) | (ones_low eq 1)
      let ones_low = summer[k]
    end
  else
    if (summer[k] gt zeros_high) | (zeros_high eq -1)
      let zeros_high = summer[k]
    end
  end
  let k = k + 1
end
let inrange = (ones_low lt 1) & (zeros_high gt -1)
if inrange
  let vos = (ones_low + zeros_high)/2
  let resolution_mv = 1000*(ones_low - zeros_high)
end

* Summer at the codes either side of the threshold, read with the clock
* stopped. Codes count down the summer voltage, so the trim dithers between
* the last code above the threshold (lo) and the next. The first guess uses
* a 3 mV step, later ones the step seen so far. Each read moves the DC
* register's ties and reads the summer a settling time later.
let code = 32 + floor((untrimmed[0] - vos)/step + 0.5)
while (reads lt 4) & (bracketed eq 0) & inrange
  if (code lt 0) | (code gt 63)
    let inrange = 0
    break
  end
  let bit = 0
  while bit lt 6
    let level_now = floor(code/weight[bit]) - 2*floor(code/(2*weight[bit]))
    let to_vdd = 1 + 1e12*(1 - level_now)
    let to_vss = 1 + 1e12*level_now
    alter r.xdc_tie.xhigh_s{$&bit}.r1 = $&to_vdd
    alter r.xdc_tie.xlow_s{$&bit}.r1 = $&to_vss
    alter r.xdc_tie.xhigh_sb{$&bit}.r1 = $&to_vss
    alter r.xdc_tie.xlow_sb{$&bit}.r1 = $&to_vdd
    let bit = bit + 1
  end
  delete all
  let next = first_read + (reads + 1)*read_step
  stop when time > $&next
  resume
  let known[code] = 1
  let known_value[code] = v(sump)[length(v(sump)) - 1] - v(sumn)[length(v(sumn)) - 1]
  let reads = reads + 1
  * One code's step can be far from the DAC's 3 mV at the major carry (31 to 32),
  * so an estimate outside 1 to 6 mV keeps the step used so far.
  if code ne 32
    let estimate = (untrimmed[0] - known_value[code])/(code - 32)
    if (estimate ge 0.001) & (estimate le 0.006)
      let step = estimate
    end
  end
  let low = floor(code + (known_value[code] - vos)/step)
  if (low lt 0) | (low gt 62)
    let inrange = 0
    break
  end
  * Any two adjacent codes read so far may bracket the threshold. An uneven
  * step can put low one code past a pair that was read earlier.
  let pair = 0
  while pair lt 63
    if known[pair] & known[pair + 1]
      if (known_value[pair] ge vos) & (known_value[pair + 1] lt vos)
        let bracketed = 1
        let trim_code = pair
      end
    end
    let pair = pair + 1
  end
  if bracketed eq 0
    let code = low
    if known[low]
      let code = low + 1
    end
  end
end

* The residual is the larger distance from the threshold to the two codes the
* trim dithers between, and the untrimmed offset is its distance from code 32.
if bracketed
  let above = abs(vos - known_value[trim_code])
  let below = abs(vos - known_value[trim_code + 1])
  let residual_mv = 1000*above
  if below gt above
    let residual_mv = 1000*below
  end
  let offset_mv = 1000*(vos - untrimmed[0])
end

print level answer summer
echo "resolution_mv = $&resolution_mv"
echo "trim_code = $&trim_code"
echo "offset_mv = $&offset_mv"
echo "residual_mv = $&residual_mv"

* ngspice's own counts and CPU for this run
rusage all
shell sh $ROOT/benches/deck_cpu.sh
.endc
