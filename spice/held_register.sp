* held_register
* A code_register that holds one code: its load-clock inverters and switch
* drivers with the same devices and sizes, and each bit's storage node s and its
* complement sb brought out, for the deck to tie to the rails the code chooses.
.subckt held_register s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 ld
+ q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vdd vss

* load clock
xmi1 lb ld vss vss sg13_lv_nmos w=1u l=0.13u
xmi2 lb ld vdd vdd sg13_lv_pmos w=2u l=0.13u
xmi3 lp lb vss vss sg13_lv_nmos w=2u l=0.13u
xmi4 lp lb vdd vdd sg13_lv_pmos w=4u l=0.13u

* switch drivers, wn of 0.5u for bits 0 to 3, 1u for bit 4 and 2u for bit 5
xm13_0 q0 sb0 vss vss sg13_lv_nmos w=0.25u l=0.13u
xm14_0 q0 sb0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm15_0 qb0 s0 vss vss sg13_lv_nmos w=0.25u l=0.13u
xm16_0 qb0 s0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u

xm13_1 q1 sb1 vss vss sg13_lv_nmos w=0.25u l=0.13u
xm14_1 q1 sb1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm15_1 qb1 s1 vss vss sg13_lv_nmos w=0.25u l=0.13u
xm16_1 qb1 s1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u

xm13_2 q2 sb2 vss vss sg13_lv_nmos w=0.25u l=0.13u
xm14_2 q2 sb2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm15_2 qb2 s2 vss vss sg13_lv_nmos w=0.25u l=0.13u
xm16_2 qb2 s2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u

xm13_3 q3 sb3 vss vss sg13_lv_nmos w=0.25u l=0.13u
xm14_3 q3 sb3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm15_3 qb3 s3 vss vss sg13_lv_nmos w=0.25u l=0.13u
xm16_3 qb3 s3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u

xm13_4 q4 sb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm14_4 q4 sb4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xm15_4 qb4 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm16_4 qb4 s4 vdd vdd sg13_lv_pmos w=3u l=0.13u

xm13_5 q5 sb5 vss vss sg13_lv_nmos w=1u l=0.13u
xm14_5 q5 sb5 vdd vdd sg13_lv_pmos w=6u l=0.13u
xm15_5 qb5 s5 vss vss sg13_lv_nmos w=1u l=0.13u
xm16_5 qb5 s5 vdd vdd sg13_lv_pmos w=6u l=0.13u
.ends held_register
