* summer
.subckt summer inp inn outp outn cal nb vdd vss

* loads
xrp vdd outp vss rppd w=4u l=4.5u  ; 310 ohm; at 4 um the heads are a small share, so I*R follows the bias replica
xrn vdd outn vss rppd w=4u l=4.5u  ; as xrp

* input pair
xm1 outn inp src vss sg13_lv_nmos w=32u l=0.13u ng=4  ; 15 uA/um, between gm/ID 10 and 12 at L=0.13u (20.5 and 11.4 uA/um, table tt): gain 1.5, and the low VGS leaves the tail 0.27 V
xm2 outp inn src vss sg13_lv_nmos w=32u l=0.13u ng=4  ; as xm1

* neutralisation
* In calibration the pair is off, but its gate-drain capacitance still couples
* the CTLE's edges into the summing node. Each cmim matches that capacitance from
* the opposite input, which cancels the feedthrough (review R15).
xcn1 inp outp cap_cmim w=3.15u l=3.15u  ; 15 fF, the pair's gate-drain capacitance, set by simulation at tt for the least feedthrough
xcn2 inn outn cap_cmim w=3.15u l=3.15u  ; as xcn1

* calibration select
* calb is made here, so the series and split switches always take opposite states.
xmi1 calb cal vss vss sg13_lv_nmos w=2u l=0.13u  ; twice the 1.0/2.0u FO4 inverter (FO4 table); xm3's 80u gate is about 150 fF, and cal moves only between training states
xmi2 calb cal vdd vdd sg13_lv_pmos w=4u l=0.13u  ; as xmi1, pulls xm3's gate to the full VDD in mission mode

* mission and calibration steering
* The tail sits only about 0.27 V above ground, so the mission switch is made wide
* enough to drop 13 mV. In calibration it opens and the input pair carries nothing.
xm3 src calb tail vss sg13_lv_nmos w=80u l=0.13u ng=16  ; 12.5 uA/um with the gate at VDD, deep in triode (gm/ID 4 at L=0.13u would take 159 uA/um, table tt)
xm4 outp cal tail vss sg13_lv_nmos w=5u l=0.3u  ; gm/ID 4 at L=0.3u gives 97 uA/um (table tt) for half the tail; low gm/ID keeps the split even
xm5 outn cal tail vss sg13_lv_nmos w=5u l=0.3u  ; as xm4

* tail, 100 bias units
xm6 tail nb vss vss sg13_lv_nmos w=2u l=1u m=100  ; gm/ID 10 at L=1u gives 5.2 uA/um (table tt), the bias unit of 10 uA
.ends
