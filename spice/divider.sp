* divider
.subckt divider cka ckab ckb ckbb ck500 ck500b ck250 ck250b clk250 lda ldb vdd vss
* divide by two on rising cka
xhalf_master half_next ckab cka half_master half_masterb vdd vss dlatch
xhalf_slave half_master cka ckab half halfb vdd vss dlatch
xp1 half_next half vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; 9.5 fF in, twice the 1.0/2.0u FO4 inverter (FO4 table), fan-out 4 into 36 fF
xn1 half_next half vss vss sg13_lv_nmos w=2u l=0.13u               ; as xp1
xp2 ck500 half_next vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4        ; 24 fF in at cgg 1.80/1.48 fF/um (gm/ID 4, tt), fan-out 6 into 140 fF
xn2 ck500 half_next vss vss sg13_lv_nmos w=5u l=0.13u ng=2         ; as xp2
xp3 half_driveb halfb vdd vdd sg13_lv_pmos w=2u l=0.13u            ; FO4 inverter 1.0/2.0u (FO4 table), fan-out 5 into the driver
xn3 half_driveb halfb vss vss sg13_lv_nmos w=1u l=0.13u            ; as xp3
xp4 ck500b half_driveb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4     ; as xp2
xn4 ck500b half_driveb vss vss sg13_lv_nmos w=5u l=0.13u ng=2      ; as xp2

* divide by four on falling ck500
xquarter_master quarter_next ck500 ck500b quarter_master quarter_masterb vdd vss dlatch
xquarter_slave quarter_master ck500b ck500 quarter quarterb vdd vss dlatch
xp5 quarter_next quarter vdd vdd sg13_lv_pmos w=2u l=0.13u         ; FO4 inverter 1.0/2.0u (FO4 table), fan-out 5 into two latch inputs
xn5 quarter_next quarter vss vss sg13_lv_nmos w=1u l=0.13u         ; as xp5

* detector A code load, cka gated for one period in four
* lda is cka let through by load_a_enable, so it rises two gates after cka
* where a retimed load_a took four. The enable is load_a_master without
* logic_master, high for the one cka period before logic_master follows
* load_a. Both are latches transparent while cka is low, so the enable never
* moves while cka is high and lda has no runt.
xload_a_master quarter_next ckab cka load_a_master load_a_masterb vdd vss dlatch
xload_a_slave load_a_master cka ckab load_a load_ab vdd vss dlatch
xp15 load_a_stage load_a_masterb vdd vdd sg13_lv_pmos w=4u l=0.13u ; NOR2 of the FO4 inverter (FO4 table), into 18 fF of A's gate and B's latch
xp16 load_a_enable logic_master load_a_stage vdd sg13_lv_pmos w=4u l=0.13u ; as xp15
xn15 load_a_enable load_a_masterb vss vss sg13_lv_nmos w=1u l=0.13u ; as xp15
xn16 load_a_enable logic_master vss vss sg13_lv_nmos w=1u l=0.13u ; as xp15
xn6 load_a_gate cka load_a_stack vss sg13_lv_nmos w=3u l=0.13u    ; two in series as strong as the former 1.5u inverter, fan-out 3 into the driver
xn17 load_a_stack load_a_enable vss vss sg13_lv_nmos w=3u l=0.13u ; as xn6, at the rail because the enable settles before cka rises
xp6 load_a_gate cka vdd vdd sg13_lv_pmos w=2u l=0.13u             ; FO4 pull-up (FO4 table), lda's fall is not timed, 8.4 fF on cka
xp17 load_a_gate load_a_enable vdd vdd sg13_lv_pmos w=2u l=0.13u  ; as xp6
xp7 lda load_a_gate vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4        ; 19 fF in, fan-out 3.5 into 67 fF, as fast as the clk250 driver
xn7 lda load_a_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2        ; as xp7

* detector B code load, half a period later on ckb
* load_b_master takes A's enable while ckb is low and holds it over the ckb
* edge half a period after lda rises.
xload_b_master load_a_enable ckbb ckb load_b_master load_b_masterb vdd vss dlatch
xn8 load_b_gate ckb load_b_stack vss sg13_lv_nmos w=3u l=0.13u    ; as xn6
xn18 load_b_stack load_b_master vss vss sg13_lv_nmos w=3u l=0.13u ; as xn6
xp8 load_b_gate ckb vdd vdd sg13_lv_pmos w=2u l=0.13u             ; as xp6
xp18 load_b_gate load_b_master vdd vdd sg13_lv_pmos w=2u l=0.13u  ; as xp6
xp9 ldb load_b_gate vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4        ; as xp7
xn9 ldb load_b_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2        ; as xp7

* 250 MHz clocks
* Retimed on cka one period after load_a. The logic clock and the last demux
* rank then switch together, and lda leads them by one cka period, so codes
* are never loaded while the logic launches new ones.
xlogic_master load_a ckab cka logic_master logic_masterb vdd vss dlatch
xlogic_slave logic_master cka ckab logic logicb vdd vss dlatch
xp10 logic_drive logic vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; 9.5 fF in, fan-out 5.5 into both drivers
xn10 logic_drive logic vss vss sg13_lv_nmos w=2u l=0.13u           ; as xp10
xp11 ck250 logic_drive vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4     ; 38 fF in, fan-out 5 into 195 fF
xn11 ck250 logic_drive vss vss sg13_lv_nmos w=8u l=0.13u ng=4      ; as xp11
xp12 clk250 logic_drive vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2     ; 14 fF in, fan-out 3.5 into 50 fF
xn12 clk250 logic_drive vss vss sg13_lv_nmos w=3u l=0.13u          ; as xp12
xp13 logic_driveb logicb vdd vdd sg13_lv_pmos w=3u l=0.13u         ; 7 fF in, fan-out 5.5 into the driver
xn13 logic_driveb logicb vss vss sg13_lv_nmos w=1.5u l=0.13u       ; as xp13
xp14 ck250b logic_driveb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4   ; as xp11
xn14 ck250b logic_driveb vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; as xp11
.ends
