* slicer
.subckt slicer inp inn thp thn clk q qb vdd vss
* The aux pair copies the main pair and has its own tail, so the aux-to-main gain
* ratio is 1 (0.95 measured with both at 0.84 V) and q is high when inp - inn exceeds
* thp - thn. It holds only while thp/thn (and thd) sit at the summer's output common
* mode, about 0.7 VDD; with the summer 40 mV lower the ratio is 0.86, 60 mV higher 1.06.

* tails
xmt  sm clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; 158.6 uA/um at gm/ID 4, L=0.13u (table tt) covers the pair's 1.2 mA onset peak
xmta sa clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; as xmt, for the aux pair

* main pair
xm1 fn inp sm vss sg13_lv_nmos w=4u l=0.13u ng=2  ; 410 uA onset peak, 100 uA/um, between gm/ID 4 and 6 at L=0.13u (158.6 and 75.6 uA/um, table tt); cgg 1.72 fF/um keeps the input at 4 to 7 fF
xm2 fp inn sm vss sg13_lv_nmos w=4u l=0.13u ng=2  ; as xm1

* aux pair
xm1a fn thn sa vss sg13_lv_nmos w=4u l=0.13u ng=2  ; copy of xm1, so the threshold maps 1:1 onto the summer
xm2a fp thp sa vss sg13_lv_nmos w=4u l=0.13u ng=2  ; as xm1a

* latch
xm3 on op fn vss sg13_lv_nmos w=3u l=0.13u ng=2  ; gm/ID 10 at L=0.13u gives 20.5 uA/um (table tt) at the VDD/2 trip point; wider only adds its own load
xm4 op on fp vss sg13_lv_nmos w=3u l=0.13u ng=2  ; as xm3
xm5 on op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; gm/ID 10 at L=0.13u gives 10.5 uA/um (table tt); kept narrow, its cgg 1.37 fF/um loads the fast nmos phase
xm6 op on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as xm5

* precharge
xm7  on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; gm/ID 4 at L=0.13u gives 53.4 uA/um (table ss), resets 15 fF well inside 500 ps
xm8  op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; as xm7
xm9  fn clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; as xm7, twice the width for the four pair drains on fn/fp
xm10 fp clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; as xm9

* equalisers
* The pairs keep conducting into the floating tail nodes while clk is low, so the input of
* the previous bit unbalances fn/fp. Shorting fn to fp (and on to op) brings the residual
* memory under 0.3 mV.
xmeq  on clk op vdd sg13_lv_pmos w=0.5u l=0.13u  ; as xm7
xmeqf fn clk fp vdd sg13_lv_pmos w=1u l=0.13u    ; as xm9

* set and reset detectors
* An inverter keeps the load on on/op the same whatever q holds. Driving the output pmos
* from on directly made that load follow q and gave 5 mV of hysteresis.
xm11 sb on vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; pmos 70.6 against nmos 158.6 uA/um (gm/ID 4, table tt) puts the trip point near the latch's VDD/2; 1.5x for sb's drawn wire and xm18's gate
xm12 sb on vss vss sg13_lv_nmos w=0.75u l=0.13u ; as xm11
xm13 rb op vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; as xm11
xm14 rb op vss vss sg13_lv_nmos w=0.75u l=0.13u ; as xm11
xm23 sbb sb vdd vdd sg13_lv_pmos w=2u l=0.13u   ; as xm11, drives the 6u output pmos
xm24 sbb sb vss vss sg13_lv_nmos w=1u l=0.13u   ; as xm23
xm25 rbb rb vdd vdd sg13_lv_pmos w=2u l=0.13u   ; as xm23
xm26 rbb rb vss vss sg13_lv_nmos w=1u l=0.13u   ; as xm23

* output latch
* rb pulls q down and sbb pulls it up, two gates and three after on/op; the weak
* cross-coupled pair only holds the decision while clk is low.
xm15 q  sbb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; 70.6 uA/um at gm/ID 4 (table tt), 6u so q rises through the 68 fF of guard, two latches, demux and route within about 80 ps at ss
xm16 q  rb  vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; gm/ID 4 at L=0.13u gives 158.6 uA/um (table tt), overrides the keeper pmos
xm17 qb rbb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; as xm15
xm18 qb sb  vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; as xm16
xm19 q  qb vdd vdd sg13_lv_pmos w=1u l=0.13u     ; keeper, a sixth of xm15
xm20 q  qb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; keeper, an eighth of xm16
xm21 qb q  vdd vdd sg13_lv_pmos w=1u l=0.13u     ; as xm19
xm22 qb q  vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as xm20
.ends
