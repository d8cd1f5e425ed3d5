* code_register
.subckt code_register c0 c1 c2 c3 c4 c5 ld q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vdd vss

* load clock
xmi1 lb ld vss vss sg13_lv_nmos w=1u l=0.13u  ; FO4 inverter 1.0/2.0 um (31 ps tt), so ld sees about 5 fF
xmi2 lb ld vdd vdd sg13_lv_pmos w=2u l=0.13u  ; as xmi1
xmi3 lp lb vss vss sg13_lv_nmos w=2u l=0.13u  ; twice the FO4 inverter, drives the six register clocks
xmi4 lp lb vdd vdd sg13_lv_pmos w=4u l=0.13u  ; as xmi3

* flops
* A deck with several of these reaches its operating point slowly, because of the
* keepers and stacked nodes. Run optran before the first analysis, with .ic on q
* and qb of every bit for the codes the registers start with. A register that
* starts elsewhere kicks nb when it first loads, and the bias takes tens of
* nanoseconds to recover.
xf0 c0 lp lb q0 qb0 vdd vss code_register_flop wn=0.5u
xf1 c1 lp lb q1 qb1 vdd vss code_register_flop wn=0.5u
xf2 c2 lp lb q2 qb2 vdd vss code_register_flop wn=0.5u
xf3 c3 lp lb q3 qb3 vdd vss code_register_flop wn=0.5u
xf4 c4 lp lb q4 qb4 vdd vss code_register_flop wn=1u
xf5 c5 lp lb q5 qb5 vdd vss code_register_flop wn=2u
.ends code_register

* One register bit. The storage node s is held only by a weak keeper, so the
* switch gates are driven by inverters. Their rising edges are fast and their
* falling edges slow, so both switches of a bit conduct for a moment as it
* changes. A gap with both off would empty the source's drain node and cost
* hundreds of picoseconds of recovery at the summing node.
.subckt code_register_flop d lp lb q qb vdd vss wn=0.5u

* master, follows d while ld is low
xm1 k1 d vdd vdd sg13_lv_pmos w=1u l=0.13u  ; half the FO4 inverter, stacked
xm2 m lp k1 vdd sg13_lv_pmos w=1u l=0.13u  ; as xm1
xm3 m lb k2 vss sg13_lv_nmos w=0.5u l=0.13u  ; as xm1
xm4 k2 d vss vss sg13_lv_nmos w=0.5u l=0.13u  ; as xm1

* slave, writes s while ld is high
xm5 k3 m vdd vdd sg13_lv_pmos w={2*wn} l=0.13u  ; the FO4 inverter (1.0/2.0 um) scaled by wn, like the drivers it feeds
xm6 s lb k3 vdd sg13_lv_pmos w={2*wn} l=0.13u  ; as xm5
xm7 s lp k4 vss sg13_lv_nmos w={wn} l=0.13u  ; as xm5
xm8 k4 m vss vss sg13_lv_nmos w={wn} l=0.13u  ; as xm5

* complement and keeper
xm9 sb s vss vss sg13_lv_nmos w={wn} l=0.13u  ; as xm5
xm10 sb s vdd vdd sg13_lv_pmos w={2*wn} l=0.13u  ; as xm5
xm11 s sb vss vss sg13_lv_nmos w=0.15u l=0.5u  ; weak, the slave overrides it
xm12 s sb vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ; as xm11

* switch drivers, strong pull-up and weak pull-down
xm13 q sb vss vss sg13_lv_nmos w={wn/2} l=0.13u  ; a sixth of the pull-up, so it falls about two gate delays slower
xm14 q sb vdd vdd sg13_lv_pmos w={3*wn} l=0.13u  ; 1.5 times the FO4 pull-up at wn = 1u, for a fast rise into the switch gate
xm15 qb s vss vss sg13_lv_nmos w={wn/2} l=0.13u  ; as xm13
xm16 qb s vdd vdd sg13_lv_pmos w={3*wn} l=0.13u  ; as xm14
.ends code_register_flop
