* code_tie
* Ties a held register's storage nodes to the rails that its code chooses, each
* through 1 ohm of the kit's wiring, with 1 Tohm on the side left open. The
* resistances follow the parameter, so alterparam and reset move the code between
* operating points or runs, and the register's own drivers make the switch gates.
.subckt code_tie s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 vdd vss value=32

.param bit0={floor(value/1)-2*floor(value/2)}
xhigh_s0 s0 vdd rparasitic r={1+1e12*(1-bit0)}
xlow_s0 s0 vss rparasitic r={1+1e12*bit0}
xhigh_sb0 sb0 vdd rparasitic r={1+1e12*bit0}
xlow_sb0 sb0 vss rparasitic r={1+1e12*(1-bit0)}

.param bit1={floor(value/2)-2*floor(value/4)}
xhigh_s1 s1 vdd rparasitic r={1+1e12*(1-bit1)}
xlow_s1 s1 vss rparasitic r={1+1e12*bit1}
xhigh_sb1 sb1 vdd rparasitic r={1+1e12*bit1}
xlow_sb1 sb1 vss rparasitic r={1+1e12*(1-bit1)}

.param bit2={floor(value/4)-2*floor(value/8)}
xhigh_s2 s2 vdd rparasitic r={1+1e12*(1-bit2)}
xlow_s2 s2 vss rparasitic r={1+1e12*bit2}
xhigh_sb2 sb2 vdd rparasitic r={1+1e12*bit2}
xlow_sb2 sb2 vss rparasitic r={1+1e12*(1-bit2)}

.param bit3={floor(value/8)-2*floor(value/16)}
xhigh_s3 s3 vdd rparasitic r={1+1e12*(1-bit3)}
xlow_s3 s3 vss rparasitic r={1+1e12*bit3}
xhigh_sb3 sb3 vdd rparasitic r={1+1e12*bit3}
xlow_sb3 sb3 vss rparasitic r={1+1e12*(1-bit3)}

.param bit4={floor(value/16)-2*floor(value/32)}
xhigh_s4 s4 vdd rparasitic r={1+1e12*(1-bit4)}
xlow_s4 s4 vss rparasitic r={1+1e12*bit4}
xhigh_sb4 sb4 vdd rparasitic r={1+1e12*bit4}
xlow_sb4 sb4 vss rparasitic r={1+1e12*(1-bit4)}

.param bit5={floor(value/32)-2*floor(value/64)}
xhigh_s5 s5 vdd rparasitic r={1+1e12*(1-bit5)}
xlow_s5 s5 vss rparasitic r={1+1e12*bit5}
xhigh_sb5 sb5 vdd rparasitic r={1+1e12*bit5}
xlow_sb5 sb5 vss rparasitic r={1+1e12*(1-bit5)}
.ends code_tie
