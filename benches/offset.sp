* offset bench
.param code=32 vx=0

* supplies
vsupply vdd 0 {vdd}

* bias and summer in calibration, input pair held at the CTLE's common mode
xbias nb vdd 0 bias
vcmin cmin 0 {0.83*vdd}
rinp cmin ip 300
rinn cmin in 300
xsum ip in sump sumn vdd nb vdd 0 summer
csump sump 0 17f ; 5 fF plus 60 um along the summer, four DACs and two slicers
csumn sumn 0 17f ; 5 fF plus 60 um

* h2, h3 and h4 at code 32 with a fixed sign, DC tap under search
xh2 sump sumn 0 0 0 0 0 vdd ld vdd 0 nb vdd 0 tap_dac
xh3 sump sumn 0 0 0 0 0 vdd ld 0 vdd nb vdd 0 tap_dac
xh4 sump sumn 0 0 0 0 0 vdd ld vdd 0 nb vdd 0 tap_dac
xdc sump sumn dc0 dc1 dc2 dc3 dc4 dc5 ld vdd 0 nb vdd 0 tap_dac
vdc0 dc0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vdc1 dc1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vdc2 dc2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vdc3 dc3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vdc4 dc4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vdc5 dc5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* registers load once, before the first clock
vld ldsource 0 pwl(0 0 0.1n 0 0.14n {vdd})
rld ldsource ld 50
cld ld 0 30f ; four DAC registers plus 80 um

* thresholds at the dLev network's common mode; the error slicer is load only
xthreshold thp thn thd vdd 0 dlev_dac
cthp thp 0 15f ; 5 fF plus 50 um
cthn thn 0 15f ; 5 fF plus 50 um
cthd thd 0 15f ; 5 fF plus 50 um

* known differential for the fine search, 20 kohm against the 310 ohm loads
vxp xp 0 {0.75*vdd+vx/2}
vxn xn 0 {0.75*vdd-vx/2}
rxp xp sump 20k
rxn xn sumn 20k

* slicers, clocked at 1 GHz through 50 ohm with 40 ps edges
vclock cksource 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rclock cksource ck 50
cck ck 0 15f ; 5 fF plus 50 um
xdata sump sumn thd thd ck dq dqb vdd 0 slicer
xerror sump sumn thd thd ck eq eqb vdd 0 slicer
cdq dq 0 68f ; guard 17 fF, two dlatch inputs 17 fF and a demux latch 9 fF, plus 100 um
cdqb dqb 0 10f ; 5 fF plus 25 um
ceq eq 0 30f ; demux input, 9 fF, plus 80 um
ceqb eqb 0 10f ; 5 fF plus 25 um

* Every register starts in the state its code gives, and the bias at its working
* point. Without these the operating point needs thousands of source-stepping
* iterations after every reset.
.nodeset v(nb)=0.42 v(sump)={0.7*vdd} v(sumn)={0.7*vdd}
.nodeset v(xh2.lb)={vdd} v(xh2.lp)=0
.nodeset v(xh2.xf0.m)={vdd} v(xh2.xf0.s)=0 v(xh2.xf0.sb)={vdd} v(xh2.q0)=0 v(xh2.qb0)={vdd}
.nodeset v(xh2.xf1.m)={vdd} v(xh2.xf1.s)=0 v(xh2.xf1.sb)={vdd} v(xh2.q1)=0 v(xh2.qb1)={vdd}
.nodeset v(xh2.xf2.m)={vdd} v(xh2.xf2.s)=0 v(xh2.xf2.sb)={vdd} v(xh2.q2)=0 v(xh2.qb2)={vdd}
.nodeset v(xh2.xf3.m)={vdd} v(xh2.xf3.s)=0 v(xh2.xf3.sb)={vdd} v(xh2.q3)=0 v(xh2.qb3)={vdd}
.nodeset v(xh2.xf4.m)={vdd} v(xh2.xf4.s)=0 v(xh2.xf4.sb)={vdd} v(xh2.q4)=0 v(xh2.qb4)={vdd}
.nodeset v(xh2.xf5.m)=0 v(xh2.xf5.s)={vdd} v(xh2.xf5.sb)=0 v(xh2.q5)={vdd} v(xh2.qb5)=0
.nodeset v(xh3.lb)={vdd} v(xh3.lp)=0
.nodeset v(xh3.xf0.m)={vdd} v(xh3.xf0.s)=0 v(xh3.xf0.sb)={vdd} v(xh3.q0)=0 v(xh3.qb0)={vdd}
.nodeset v(xh3.xf1.m)={vdd} v(xh3.xf1.s)=0 v(xh3.xf1.sb)={vdd} v(xh3.q1)=0 v(xh3.qb1)={vdd}
.nodeset v(xh3.xf2.m)={vdd} v(xh3.xf2.s)=0 v(xh3.xf2.sb)={vdd} v(xh3.q2)=0 v(xh3.qb2)={vdd}
.nodeset v(xh3.xf3.m)={vdd} v(xh3.xf3.s)=0 v(xh3.xf3.sb)={vdd} v(xh3.q3)=0 v(xh3.qb3)={vdd}
.nodeset v(xh3.xf4.m)={vdd} v(xh3.xf4.s)=0 v(xh3.xf4.sb)={vdd} v(xh3.q4)=0 v(xh3.qb4)={vdd}
.nodeset v(xh3.xf5.m)=0 v(xh3.xf5.s)={vdd} v(xh3.xf5.sb)=0 v(xh3.q5)={vdd} v(xh3.qb5)=0
.nodeset v(xh4.lb)={vdd} v(xh4.lp)=0
.nodeset v(xh4.xf0.m)={vdd} v(xh4.xf0.s)=0 v(xh4.xf0.sb)={vdd} v(xh4.q0)=0 v(xh4.qb0)={vdd}
.nodeset v(xh4.xf1.m)={vdd} v(xh4.xf1.s)=0 v(xh4.xf1.sb)={vdd} v(xh4.q1)=0 v(xh4.qb1)={vdd}
.nodeset v(xh4.xf2.m)={vdd} v(xh4.xf2.s)=0 v(xh4.xf2.sb)={vdd} v(xh4.q2)=0 v(xh4.qb2)={vdd}
.nodeset v(xh4.xf3.m)={vdd} v(xh4.xf3.s)=0 v(xh4.xf3.sb)={vdd} v(xh4.q3)=0 v(xh4.qb3)={vdd}
.nodeset v(xh4.xf4.m)={vdd} v(xh4.xf4.s)=0 v(xh4.xf4.sb)={vdd} v(xh4.q4)=0 v(xh4.qb4)={vdd}
.nodeset v(xh4.xf5.m)=0 v(xh4.xf5.s)={vdd} v(xh4.xf5.sb)=0 v(xh4.q5)={vdd} v(xh4.qb5)=0
.nodeset v(xdc.lb)={vdd} v(xdc.lp)=0
.nodeset v(xdc.xf0.m)={vdd*(1-(floor(code/1)-2*floor(code/2)))} v(xdc.xf0.s)={vdd*(floor(code/1)-2*floor(code/2))} v(xdc.xf0.sb)={vdd*(1-(floor(code/1)-2*floor(code/2)))} v(xdc.q0)={vdd*(floor(code/1)-2*floor(code/2))} v(xdc.qb0)={vdd*(1-(floor(code/1)-2*floor(code/2)))}
.nodeset v(xdc.xf1.m)={vdd*(1-(floor(code/2)-2*floor(code/4)))} v(xdc.xf1.s)={vdd*(floor(code/2)-2*floor(code/4))} v(xdc.xf1.sb)={vdd*(1-(floor(code/2)-2*floor(code/4)))} v(xdc.q1)={vdd*(floor(code/2)-2*floor(code/4))} v(xdc.qb1)={vdd*(1-(floor(code/2)-2*floor(code/4)))}
.nodeset v(xdc.xf2.m)={vdd*(1-(floor(code/4)-2*floor(code/8)))} v(xdc.xf2.s)={vdd*(floor(code/4)-2*floor(code/8))} v(xdc.xf2.sb)={vdd*(1-(floor(code/4)-2*floor(code/8)))} v(xdc.q2)={vdd*(floor(code/4)-2*floor(code/8))} v(xdc.qb2)={vdd*(1-(floor(code/4)-2*floor(code/8)))}
.nodeset v(xdc.xf3.m)={vdd*(1-(floor(code/8)-2*floor(code/16)))} v(xdc.xf3.s)={vdd*(floor(code/8)-2*floor(code/16))} v(xdc.xf3.sb)={vdd*(1-(floor(code/8)-2*floor(code/16)))} v(xdc.q3)={vdd*(floor(code/8)-2*floor(code/16))} v(xdc.qb3)={vdd*(1-(floor(code/8)-2*floor(code/16)))}
.nodeset v(xdc.xf4.m)={vdd*(1-(floor(code/16)-2*floor(code/32)))} v(xdc.xf4.s)={vdd*(floor(code/16)-2*floor(code/32))} v(xdc.xf4.sb)={vdd*(1-(floor(code/16)-2*floor(code/32)))} v(xdc.q4)={vdd*(floor(code/16)-2*floor(code/32))} v(xdc.qb4)={vdd*(1-(floor(code/16)-2*floor(code/32)))}
.nodeset v(xdc.xf5.m)={vdd*(1-(floor(code/32)-2*floor(code/64)))} v(xdc.xf5.s)={vdd*(floor(code/32)-2*floor(code/64))} v(xdc.xf5.sb)={vdd*(1-(floor(code/32)-2*floor(code/64)))} v(xdc.q5)={vdd*(floor(code/32)-2*floor(code/64))} v(xdc.qb5)={vdd*(1-(floor(code/32)-2*floor(code/64)))}
.nodeset v(dq)=0 v(dqb)={vdd} v(eq)=0 v(eqb)={vdd}

* Gear integration and a 20 ps largest step: with the trapezoidal rule a few
* mismatch samples at ff stopped with a collapsed timestep just after a clock
* edge, and with Gear and 50 ps one sample at tt still did.
.option noinit method=gear
.control
set num_threads=1

* Codes count down the summer voltage, so low codes give ones. The search keeps
* lo on the ones side and hi on the zeros side; code 64 stands for the far end.
* Each step counts the data decisions of 4 clocks (2 while the search is
* still more than 8 codes wide) and averages the summer voltage 20 ps before
* their sampling edges.
* Vectors made after an analysis belong to its plot and vanish with the next
* one, so every vector the search carries is made here first.
let cycles = 2
let half = 0
let c = 0
let ones = 0
let vsum = 0
let n = 0
let tdec = 0
let tsum = 0
let xlo = -0.6
let xhi = 0.6
let xm = 0
let slo = 0
let shi = 0
let ups = 0
let downs = 0
let k = 0
let vos = 0
let below = 0
let above = 0
let trim_code = 0
let residual_mv = 999
let offset_mv = 999
let stop = 0
let summv = 0*vector(65)
let seen = 0*vector(65)
let lo = 0
let hi = 64
let checked = 0
let inrange = 1
while (hi - lo gt 1) | (checked eq 0)
  if hi - lo gt 1
    let c = floor((lo + hi)/2)
  else
    let c = lo
    let checked = 1
  end
  if seen[c] eq 0
    let cycles = 2
    if hi - lo le 8
      let cycles = 4
    end
    let stop = 0.5n + cycles*1n
    alterparam code = $&c
    reset
    tran 5p $&stop 0 20p
    let half = v(vdd)[0]/2
    let ones = 0
    let vsum = 0
    let n = 0
    while n lt cycles
      let tdec = 1.48n + n*1n
      let tsum = 0.5n + n*1n
      meas tran qv find v(dq) at=$&tdec
      meas tran sv find v(sump) at=$&tsum
      meas tran nv find v(sumn) at=$&tsum
      if qv gt half
        let ones = ones + 1
      end
      let vsum = vsum + (sv - nv)/cycles
      let n = n + 1
    end
    let summv[c] = vsum
    let seen[c] = 1 + (ones gt cycles/2)
  end
  if hi - lo gt 1
    if seen[c] eq 2
      let lo = c
    else
      let hi = c
    end
  else
    if seen[lo] ne 2
      let inrange = 0
    end
  end
end
if hi eq 64
  let inrange = 0
end

let trim_code = lo

* Fine search at the trim code: the injected differential that makes the data
* slicer change its second decision (the first, made from the operating point,
* sits about 0.3 mV off), five halvings of 1.2 V, 0.6 mV at the summer. The
* residual is the larger distance from that offset to the summer voltage at the
* two codes the trim dithers between, and code 32 (read first) gives the
* untrimmed offset.
if inrange
  alterparam code = $&lo
  while k lt 5
    let xm = (xlo + xhi)/2
    alterparam vx = $&xm
    reset
    tran 5p 2.5n 0 20p
    meas tran qv find v(dq) at=2.48n
    meas tran sv find v(sump) at=1.5n
    meas tran nv find v(sumn) at=1.5n
    if qv gt half
      let xhi = xm
      let shi = sv - nv
      let ups = ups + 1
    else
      let xlo = xm
      let slo = sv - nv
      let downs = downs + 1
    end
    let k = k + 1
  end
  if (ups gt 0) & (downs gt 0)
    let vos = (slo + shi)/2
    let below = abs(vos - summv[lo])
    let above = abs(vos - summv[lo + 1])
    let residual_mv = 1000*below
    if above gt below
      let residual_mv = 1000*above
    end
    let offset_mv = 1000*(vos - summv[32])
  end
end

print trim_code offset_mv residual_mv
.endc
