* tap_dac
.subckt tap_dac outp outn q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 sgn sgnb nb vss

* binary-weighted sources
* Bits 1 to 5 are copies of the bias unit. Bit 0 is half its width, so the
* narrow-width effect makes it about 5% light.
xs0 s0 nb vss vss sg13_lv_nmos w=1u l=1u  ; half the bias unit, 5 uA
xs1 s1 nb vss vss sg13_lv_nmos w=2u l=1u  ; gm/ID 10 at L=1u gives 5.2 uA/um (table tt), the bias unit of 10 uA
xs2 s2 nb vss vss sg13_lv_nmos w=2u l=1u m=2  ; as xs1
xs3 s3 nb vss vss sg13_lv_nmos w=2u l=1u m=4  ; as xs1
xs4 s4 nb vss vss sg13_lv_nmos w=2u l=1u m=8  ; as xs1
xs5 s5 nb vss vss sg13_lv_nmos w=2u l=1u m=16  ; as xs1

* steering, each switch about 17 uA/um when on
xa0 ia q0 s0 vss sg13_lv_nmos w=0.3u l=0.13u  ; gm/ID 10 at L=0.13u gives 20.5 uA/um (table tt)
xb0 ib qb0 s0 vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa0
xa1 ia q1 s1 vss sg13_lv_nmos w=0.6u l=0.13u  ; as xa0
xb1 ib qb1 s1 vss sg13_lv_nmos w=0.6u l=0.13u  ; as xa0
xa2 ia q2 s2 vss sg13_lv_nmos w=1.2u l=0.13u  ; as xa0
xb2 ib qb2 s2 vss sg13_lv_nmos w=1.2u l=0.13u  ; as xa0
xa3 ia q3 s3 vss sg13_lv_nmos w=2.4u l=0.13u  ; as xa0
xb3 ib qb3 s3 vss sg13_lv_nmos w=2.4u l=0.13u  ; as xa0
xa4 ia q4 s4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2  ; as xa0
xb4 ib qb4 s4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2  ; as xa0
xa5 ia q5 s5 vss sg13_lv_nmos w=9.6u l=0.13u ng=2  ; as xa0
xb5 ib qb5 s5 vss sg13_lv_nmos w=9.6u l=0.13u ng=2  ; as xa0

* keep-alive, 5 uA a side
* Without it the idle side of the sign switch floats up at code 0 or 63, and the
* next code takes nanoseconds to pull it back down.
xk1 ia nb vss vss sg13_lv_nmos w=1u l=1u  ; half the bias unit, 5 uA
xk2 ib nb vss vss sg13_lv_nmos w=1u l=1u  ; as xk1

* sign switch
xg1 outp sgn ia vss sg13_lv_nmos w=10u l=0.13u ng=2  ; 16 to 33 uA/um for 0.16 to 0.33 mA, gm/ID 8 to 11 at L=0.13u (38.5 and 20.5 uA/um at 8 and 10, table tt); wide for headroom at ss
xg2 outn sgn ib vss sg13_lv_nmos w=10u l=0.13u ng=2  ; as xg1
xg3 outn sgnb ia vss sg13_lv_nmos w=10u l=0.13u ng=2  ; as xg1
xg4 outp sgnb ib vss sg13_lv_nmos w=10u l=0.13u ng=2  ; as xg1
.ends tap_dac
