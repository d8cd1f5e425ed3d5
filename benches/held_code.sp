* held_code
* A loaded code register's q and qb pins, for block benches that leave it out. Each
* pin is a source through the register driver's output resistance, found by
* pushing 2 uA into each output of a loaded code_register at tt, 1.20 V and 27 C:
* 1.30 kohm high and 2.81 kohm low for bits 0 to 3 (wn = 0.5u), 663 and 1480 ohm for
* bit 4 and 337 and 700 ohm for bit 5. They are about 1.4 times these at ss and
* 0.7 to 0.8 times at ff. A held gate draws no current, so the value only sets how
* fast a kick on the gate dies away.
* The sources are pulses with both levels equal, so that a bench can alter one into
* a code change with a real edge. A pin keeps the resistance of its starting level.
.subckt held_code q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vss value=32

.param bit0={floor(value/1)-2*floor(value/2)}
vq0 q0_source vss pulse({vdd*bit0} {vdd*bit0} 0 40p 40p 1 2)
rq0 q0_source q0 {1296*bit0+2805*(1-bit0)}
vqb0 qb0_source vss pulse({vdd*(1-bit0)} {vdd*(1-bit0)} 0 40p 40p 1 2)
rqb0 qb0_source qb0 {1296*(1-bit0)+2805*bit0}

.param bit1={floor(value/2)-2*floor(value/4)}
vq1 q1_source vss pulse({vdd*bit1} {vdd*bit1} 0 40p 40p 1 2)
rq1 q1_source q1 {1296*bit1+2805*(1-bit1)}
vqb1 qb1_source vss pulse({vdd*(1-bit1)} {vdd*(1-bit1)} 0 40p 40p 1 2)
rqb1 qb1_source qb1 {1296*(1-bit1)+2805*bit1}

.param bit2={floor(value/4)-2*floor(value/8)}
vq2 q2_source vss pulse({vdd*bit2} {vdd*bit2} 0 40p 40p 1 2)
rq2 q2_source q2 {1296*bit2+2805*(1-bit2)}
vqb2 qb2_source vss pulse({vdd*(1-bit2)} {vdd*(1-bit2)} 0 40p 40p 1 2)
rqb2 qb2_source qb2 {1296*(1-bit2)+2805*bit2}

.param bit3={floor(value/8)-2*floor(value/16)}
vq3 q3_source vss pulse({vdd*bit3} {vdd*bit3} 0 40p 40p 1 2)
rq3 q3_source q3 {1296*bit3+2805*(1-bit3)}
vqb3 qb3_source vss pulse({vdd*(1-bit3)} {vdd*(1-bit3)} 0 40p 40p 1 2)
rqb3 qb3_source qb3 {1296*(1-bit3)+2805*bit3}

.param bit4={floor(value/16)-2*floor(value/32)}
vq4 q4_source vss pulse({vdd*bit4} {vdd*bit4} 0 40p 40p 1 2)
rq4 q4_source q4 {663*bit4+1480*(1-bit4)}
vqb4 qb4_source vss pulse({vdd*(1-bit4)} {vdd*(1-bit4)} 0 40p 40p 1 2)
rqb4 qb4_source qb4 {663*(1-bit4)+1480*bit4}

.param bit5={floor(value/32)-2*floor(value/64)}
vq5 q5_source vss pulse({vdd*bit5} {vdd*bit5} 0 40p 40p 1 2)
rq5 q5_source q5 {337*bit5+700*(1-bit5)}
vqb5 qb5_source vss pulse({vdd*(1-bit5)} {vdd*(1-bit5)} 0 40p 40p 1 2)
rqb5 qb5_source qb5 {337*(1-bit5)+700*bit5}
.ends held_code
