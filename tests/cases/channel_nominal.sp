* channel
* board trace 1.6258 m, 14.00 dB at 1 GHz with both end caps, 16-section ladder per side, 10.4888 ns in the T lines
* written by model/spice_channel.py (python3 -m model.channel --spice FILE); do not edit
.subckt channel txp txn rxp rxn

* p side
Ctxp txp 0 2e-13
Cp0 txp 0 3.52675e-14
Rp0d0 txp p0d0 43603
Cp0d0 p0d0 0 1.5072e-13
Rp0d1 txp p0d1 6733.51
Cp0d1 p0d1 0 9.73107e-13
Rp0d2 txp p0d2 2676.61
Cp0d2 p0d2 0 2.30367e-13
Rp0d3 txp p0d3 738.888
Cp0d3 p0d3 0 1.34848e-13
Rp0d4 txp p0d4 77.7247
Cp0d4 p0d4 0 1.67071e-13
Cp1 p1 0 7.05351e-14
Rp1d0 p1 p1d0 21801.5
Cp1d0 p1d0 0 3.0144e-13
Rp1d1 p1 p1d1 3366.76
Cp1d1 p1d1 0 1.94621e-12
Rp1d2 p1 p1d2 1338.31
Cp1d2 p1d2 0 4.60734e-13
Rp1d3 p1 p1d3 369.444
Cp1d3 p1d3 0 2.69695e-13
Rp1d4 p1 p1d4 38.8624
Cp1d4 p1d4 0 3.34142e-13
Cp2 p2 0 7.05351e-14
Rp2d0 p2 p2d0 21801.5
Cp2d0 p2d0 0 3.0144e-13
Rp2d1 p2 p2d1 3366.76
Cp2d1 p2d1 0 1.94621e-12
Rp2d2 p2 p2d2 1338.31
Cp2d2 p2d2 0 4.60734e-13
Rp2d3 p2 p2d3 369.444
Cp2d3 p2d3 0 2.69695e-13
Rp2d4 p2 p2d4 38.8624
Cp2d4 p2d4 0 3.34142e-13
Cp3 p3 0 7.05351e-14
Rp3d0 p3 p3d0 21801.5
Cp3d0 p3d0 0 3.0144e-13
Rp3d1 p3 p3d1 3366.76
Cp3d1 p3d1 0 1.94621e-12
Rp3d2 p3 p3d2 1338.31
Cp3d2 p3d2 0 4.60734e-13
Rp3d3 p3 p3d3 369.444
Cp3d3 p3d3 0 2.69695e-13
Rp3d4 p3 p3d4 38.8624
Cp3d4 p3d4 0 3.34142e-13
Cp4 p4 0 7.05351e-14
Rp4d0 p4 p4d0 21801.5
Cp4d0 p4d0 0 3.0144e-13
Rp4d1 p4 p4d1 3366.76
Cp4d1 p4d1 0 1.94621e-12
Rp4d2 p4 p4d2 1338.31
Cp4d2 p4d2 0 4.60734e-13
Rp4d3 p4 p4d3 369.444
Cp4d3 p4d3 0 2.69695e-13
Rp4d4 p4 p4d4 38.8624
Cp4d4 p4d4 0 3.34142e-13
Cp5 p5 0 7.05351e-14
Rp5d0 p5 p5d0 21801.5
Cp5d0 p5d0 0 3.0144e-13
Rp5d1 p5 p5d1 3366.76
Cp5d1 p5d1 0 1.94621e-12
Rp5d2 p5 p5d2 1338.31
Cp5d2 p5d2 0 4.60734e-13
Rp5d3 p5 p5d3 369.444
Cp5d3 p5d3 0 2.69695e-13
Rp5d4 p5 p5d4 38.8624
Cp5d4 p5d4 0 3.34142e-13
Cp6 p6 0 7.05351e-14
Rp6d0 p6 p6d0 21801.5
Cp6d0 p6d0 0 3.0144e-13
Rp6d1 p6 p6d1 3366.76
Cp6d1 p6d1 0 1.94621e-12
Rp6d2 p6 p6d2 1338.31
Cp6d2 p6d2 0 4.60734e-13
Rp6d3 p6 p6d3 369.444
Cp6d3 p6d3 0 2.69695e-13
Rp6d4 p6 p6d4 38.8624
Cp6d4 p6d4 0 3.34142e-13
Cp7 p7 0 7.05351e-14
Rp7d0 p7 p7d0 21801.5
Cp7d0 p7d0 0 3.0144e-13
Rp7d1 p7 p7d1 3366.76
Cp7d1 p7d1 0 1.94621e-12
Rp7d2 p7 p7d2 1338.31
Cp7d2 p7d2 0 4.60734e-13
Rp7d3 p7 p7d3 369.444
Cp7d3 p7d3 0 2.69695e-13
Rp7d4 p7 p7d4 38.8624
Cp7d4 p7d4 0 3.34142e-13
Cp8 p8 0 7.05351e-14
Rp8d0 p8 p8d0 21801.5
Cp8d0 p8d0 0 3.0144e-13
Rp8d1 p8 p8d1 3366.76
Cp8d1 p8d1 0 1.94621e-12
Rp8d2 p8 p8d2 1338.31
Cp8d2 p8d2 0 4.60734e-13
Rp8d3 p8 p8d3 369.444
Cp8d3 p8d3 0 2.69695e-13
Rp8d4 p8 p8d4 38.8624
Cp8d4 p8d4 0 3.34142e-13
Cp9 p9 0 7.05351e-14
Rp9d0 p9 p9d0 21801.5
Cp9d0 p9d0 0 3.0144e-13
Rp9d1 p9 p9d1 3366.76
Cp9d1 p9d1 0 1.94621e-12
Rp9d2 p9 p9d2 1338.31
Cp9d2 p9d2 0 4.60734e-13
Rp9d3 p9 p9d3 369.444
Cp9d3 p9d3 0 2.69695e-13
Rp9d4 p9 p9d4 38.8624
Cp9d4 p9d4 0 3.34142e-13
Cp10 p10 0 7.05351e-14
Rp10d0 p10 p10d0 21801.5
Cp10d0 p10d0 0 3.0144e-13
Rp10d1 p10 p10d1 3366.76
Cp10d1 p10d1 0 1.94621e-12
Rp10d2 p10 p10d2 1338.31
Cp10d2 p10d2 0 4.60734e-13
Rp10d3 p10 p10d3 369.444
Cp10d3 p10d3 0 2.69695e-13
Rp10d4 p10 p10d4 38.8624
Cp10d4 p10d4 0 3.34142e-13
Cp11 p11 0 7.05351e-14
Rp11d0 p11 p11d0 21801.5
Cp11d0 p11d0 0 3.0144e-13
Rp11d1 p11 p11d1 3366.76
Cp11d1 p11d1 0 1.94621e-12
Rp11d2 p11 p11d2 1338.31
Cp11d2 p11d2 0 4.60734e-13
Rp11d3 p11 p11d3 369.444
Cp11d3 p11d3 0 2.69695e-13
Rp11d4 p11 p11d4 38.8624
Cp11d4 p11d4 0 3.34142e-13
Cp12 p12 0 7.05351e-14
Rp12d0 p12 p12d0 21801.5
Cp12d0 p12d0 0 3.0144e-13
Rp12d1 p12 p12d1 3366.76
Cp12d1 p12d1 0 1.94621e-12
Rp12d2 p12 p12d2 1338.31
Cp12d2 p12d2 0 4.60734e-13
Rp12d3 p12 p12d3 369.444
Cp12d3 p12d3 0 2.69695e-13
Rp12d4 p12 p12d4 38.8624
Cp12d4 p12d4 0 3.34142e-13
Cp13 p13 0 7.05351e-14
Rp13d0 p13 p13d0 21801.5
Cp13d0 p13d0 0 3.0144e-13
Rp13d1 p13 p13d1 3366.76
Cp13d1 p13d1 0 1.94621e-12
Rp13d2 p13 p13d2 1338.31
Cp13d2 p13d2 0 4.60734e-13
Rp13d3 p13 p13d3 369.444
Cp13d3 p13d3 0 2.69695e-13
Rp13d4 p13 p13d4 38.8624
Cp13d4 p13d4 0 3.34142e-13
Cp14 p14 0 7.05351e-14
Rp14d0 p14 p14d0 21801.5
Cp14d0 p14d0 0 3.0144e-13
Rp14d1 p14 p14d1 3366.76
Cp14d1 p14d1 0 1.94621e-12
Rp14d2 p14 p14d2 1338.31
Cp14d2 p14d2 0 4.60734e-13
Rp14d3 p14 p14d3 369.444
Cp14d3 p14d3 0 2.69695e-13
Rp14d4 p14 p14d4 38.8624
Cp14d4 p14d4 0 3.34142e-13
Cp15 p15 0 7.05351e-14
Rp15d0 p15 p15d0 21801.5
Cp15d0 p15d0 0 3.0144e-13
Rp15d1 p15 p15d1 3366.76
Cp15d1 p15d1 0 1.94621e-12
Rp15d2 p15 p15d2 1338.31
Cp15d2 p15d2 0 4.60734e-13
Rp15d3 p15 p15d3 369.444
Cp15d3 p15d3 0 2.69695e-13
Rp15d4 p15 p15d4 38.8624
Cp15d4 p15d4 0 3.34142e-13
Cp16 pl 0 3.52675e-14
Rp16d0 pl p16d0 43603
Cp16d0 p16d0 0 1.5072e-13
Rp16d1 pl p16d1 6733.51
Cp16d1 p16d1 0 9.73107e-13
Rp16d2 pl p16d2 2676.61
Cp16d2 p16d2 0 2.30367e-13
Rp16d3 pl p16d3 738.888
Cp16d3 p16d3 0 1.34848e-13
Rp16d4 pl p16d4 77.7247
Cp16d4 p16d4 0 1.67071e-13
Rp0s0 txp p0s0 0.0522742
Lp0s1 p0s0 p0s1 7.20675e-10
Rp0s2 p0s1 p0s2 0.985119
Lp0s2 p0s1 p0s2 3.47652e-09
Rp0s3 p0s2 p0s3 0.720156
Lp0s3 p0s2 p0s3 8.76821e-10
Rp0s4 p0s3 p0s4 3.52928
Lp0s4 p0s3 p0s4 8.39032e-10
Rp0s5 p0s4 p0s5 15.4206
Lp0s5 p0s4 p0s5 6.12292e-10
Rp0s6 p0s5 p1 0.952549
Cp0s6 p0s5 p1 6.75548e-09
Rp1s0 p1 p1s0 0.0522742
Lp1s1 p1s0 p1s1 7.20675e-10
Rp1s2 p1s1 p1s2 0.985119
Lp1s2 p1s1 p1s2 3.47652e-09
Rp1s3 p1s2 p1s3 0.720156
Lp1s3 p1s2 p1s3 8.76821e-10
Rp1s4 p1s3 p1s4 3.52928
Lp1s4 p1s3 p1s4 8.39032e-10
Rp1s5 p1s4 p1s5 15.4206
Lp1s5 p1s4 p1s5 6.12292e-10
Rp1s6 p1s5 p2 0.952549
Cp1s6 p1s5 p2 6.75548e-09
Rp2s0 p2 p2s0 0.0522742
Lp2s1 p2s0 p2s1 7.20675e-10
Rp2s2 p2s1 p2s2 0.985119
Lp2s2 p2s1 p2s2 3.47652e-09
Rp2s3 p2s2 p2s3 0.720156
Lp2s3 p2s2 p2s3 8.76821e-10
Rp2s4 p2s3 p2s4 3.52928
Lp2s4 p2s3 p2s4 8.39032e-10
Rp2s5 p2s4 p2s5 15.4206
Lp2s5 p2s4 p2s5 6.12292e-10
Rp2s6 p2s5 p3 0.952549
Cp2s6 p2s5 p3 6.75548e-09
Rp3s0 p3 p3s0 0.0522742
Lp3s1 p3s0 p3s1 7.20675e-10
Rp3s2 p3s1 p3s2 0.985119
Lp3s2 p3s1 p3s2 3.47652e-09
Rp3s3 p3s2 p3s3 0.720156
Lp3s3 p3s2 p3s3 8.76821e-10
Rp3s4 p3s3 p3s4 3.52928
Lp3s4 p3s3 p3s4 8.39032e-10
Rp3s5 p3s4 p3s5 15.4206
Lp3s5 p3s4 p3s5 6.12292e-10
Rp3s6 p3s5 p4 0.952549
Cp3s6 p3s5 p4 6.75548e-09
Rp4s0 p4 p4s0 0.0522742
Lp4s1 p4s0 p4s1 7.20675e-10
Rp4s2 p4s1 p4s2 0.985119
Lp4s2 p4s1 p4s2 3.47652e-09
Rp4s3 p4s2 p4s3 0.720156
Lp4s3 p4s2 p4s3 8.76821e-10
Rp4s4 p4s3 p4s4 3.52928
Lp4s4 p4s3 p4s4 8.39032e-10
Rp4s5 p4s4 p4s5 15.4206
Lp4s5 p4s4 p4s5 6.12292e-10
Rp4s6 p4s5 p5 0.952549
Cp4s6 p4s5 p5 6.75548e-09
Rp5s0 p5 p5s0 0.0522742
Lp5s1 p5s0 p5s1 7.20675e-10
Rp5s2 p5s1 p5s2 0.985119
Lp5s2 p5s1 p5s2 3.47652e-09
Rp5s3 p5s2 p5s3 0.720156
Lp5s3 p5s2 p5s3 8.76821e-10
Rp5s4 p5s3 p5s4 3.52928
Lp5s4 p5s3 p5s4 8.39032e-10
Rp5s5 p5s4 p5s5 15.4206
Lp5s5 p5s4 p5s5 6.12292e-10
Rp5s6 p5s5 p6 0.952549
Cp5s6 p5s5 p6 6.75548e-09
Rp6s0 p6 p6s0 0.0522742
Lp6s1 p6s0 p6s1 7.20675e-10
Rp6s2 p6s1 p6s2 0.985119
Lp6s2 p6s1 p6s2 3.47652e-09
Rp6s3 p6s2 p6s3 0.720156
Lp6s3 p6s2 p6s3 8.76821e-10
Rp6s4 p6s3 p6s4 3.52928
Lp6s4 p6s3 p6s4 8.39032e-10
Rp6s5 p6s4 p6s5 15.4206
Lp6s5 p6s4 p6s5 6.12292e-10
Rp6s6 p6s5 p7 0.952549
Cp6s6 p6s5 p7 6.75548e-09
Rp7s0 p7 p7s0 0.0522742
Lp7s1 p7s0 p7s1 7.20675e-10
Rp7s2 p7s1 p7s2 0.985119
Lp7s2 p7s1 p7s2 3.47652e-09
Rp7s3 p7s2 p7s3 0.720156
Lp7s3 p7s2 p7s3 8.76821e-10
Rp7s4 p7s3 p7s4 3.52928
Lp7s4 p7s3 p7s4 8.39032e-10
Rp7s5 p7s4 p7s5 15.4206
Lp7s5 p7s4 p7s5 6.12292e-10
Rp7s6 p7s5 p8 0.952549
Cp7s6 p7s5 p8 6.75548e-09
Rp8s0 p8 p8s0 0.0522742
Lp8s1 p8s0 p8s1 7.20675e-10
Rp8s2 p8s1 p8s2 0.985119
Lp8s2 p8s1 p8s2 3.47652e-09
Rp8s3 p8s2 p8s3 0.720156
Lp8s3 p8s2 p8s3 8.76821e-10
Rp8s4 p8s3 p8s4 3.52928
Lp8s4 p8s3 p8s4 8.39032e-10
Rp8s5 p8s4 p8s5 15.4206
Lp8s5 p8s4 p8s5 6.12292e-10
Rp8s6 p8s5 p9 0.952549
Cp8s6 p8s5 p9 6.75548e-09
Rp9s0 p9 p9s0 0.0522742
Lp9s1 p9s0 p9s1 7.20675e-10
Rp9s2 p9s1 p9s2 0.985119
Lp9s2 p9s1 p9s2 3.47652e-09
Rp9s3 p9s2 p9s3 0.720156
Lp9s3 p9s2 p9s3 8.76821e-10
Rp9s4 p9s3 p9s4 3.52928
Lp9s4 p9s3 p9s4 8.39032e-10
Rp9s5 p9s4 p9s5 15.4206
Lp9s5 p9s4 p9s5 6.12292e-10
Rp9s6 p9s5 p10 0.952549
Cp9s6 p9s5 p10 6.75548e-09
Rp10s0 p10 p10s0 0.0522742
Lp10s1 p10s0 p10s1 7.20675e-10
Rp10s2 p10s1 p10s2 0.985119
Lp10s2 p10s1 p10s2 3.47652e-09
Rp10s3 p10s2 p10s3 0.720156
Lp10s3 p10s2 p10s3 8.76821e-10
Rp10s4 p10s3 p10s4 3.52928
Lp10s4 p10s3 p10s4 8.39032e-10
Rp10s5 p10s4 p10s5 15.4206
Lp10s5 p10s4 p10s5 6.12292e-10
Rp10s6 p10s5 p11 0.952549
Cp10s6 p10s5 p11 6.75548e-09
Rp11s0 p11 p11s0 0.0522742
Lp11s1 p11s0 p11s1 7.20675e-10
Rp11s2 p11s1 p11s2 0.985119
Lp11s2 p11s1 p11s2 3.47652e-09
Rp11s3 p11s2 p11s3 0.720156
Lp11s3 p11s2 p11s3 8.76821e-10
Rp11s4 p11s3 p11s4 3.52928
Lp11s4 p11s3 p11s4 8.39032e-10
Rp11s5 p11s4 p11s5 15.4206
Lp11s5 p11s4 p11s5 6.12292e-10
Rp11s6 p11s5 p12 0.952549
Cp11s6 p11s5 p12 6.75548e-09
Rp12s0 p12 p12s0 0.0522742
Lp12s1 p12s0 p12s1 7.20675e-10
Rp12s2 p12s1 p12s2 0.985119
Lp12s2 p12s1 p12s2 3.47652e-09
Rp12s3 p12s2 p12s3 0.720156
Lp12s3 p12s2 p12s3 8.76821e-10
Rp12s4 p12s3 p12s4 3.52928
Lp12s4 p12s3 p12s4 8.39032e-10
Rp12s5 p12s4 p12s5 15.4206
Lp12s5 p12s4 p12s5 6.12292e-10
Rp12s6 p12s5 p13 0.952549
Cp12s6 p12s5 p13 6.75548e-09
Rp13s0 p13 p13s0 0.0522742
Lp13s1 p13s0 p13s1 7.20675e-10
Rp13s2 p13s1 p13s2 0.985119
Lp13s2 p13s1 p13s2 3.47652e-09
Rp13s3 p13s2 p13s3 0.720156
Lp13s3 p13s2 p13s3 8.76821e-10
Rp13s4 p13s3 p13s4 3.52928
Lp13s4 p13s3 p13s4 8.39032e-10
Rp13s5 p13s4 p13s5 15.4206
Lp13s5 p13s4 p13s5 6.12292e-10
Rp13s6 p13s5 p14 0.952549
Cp13s6 p13s5 p14 6.75548e-09
Rp14s0 p14 p14s0 0.0522742
Lp14s1 p14s0 p14s1 7.20675e-10
Rp14s2 p14s1 p14s2 0.985119
Lp14s2 p14s1 p14s2 3.47652e-09
Rp14s3 p14s2 p14s3 0.720156
Lp14s3 p14s2 p14s3 8.76821e-10
Rp14s4 p14s3 p14s4 3.52928
Lp14s4 p14s3 p14s4 8.39032e-10
Rp14s5 p14s4 p14s5 15.4206
Lp14s5 p14s4 p14s5 6.12292e-10
Rp14s6 p14s5 p15 0.952549
Cp14s6 p14s5 p15 6.75548e-09
Rp15s0 p15 p15s0 0.0522742
Lp15s1 p15s0 p15s1 7.20675e-10
Rp15s2 p15s1 p15s2 0.985119
Lp15s2 p15s1 p15s2 3.47652e-09
Rp15s3 p15s2 p15s3 0.720156
Lp15s3 p15s2 p15s3 8.76821e-10
Rp15s4 p15s3 p15s4 3.52928
Lp15s4 p15s3 p15s4 8.39032e-10
Rp15s5 p15s4 p15s5 15.4206
Lp15s5 p15s4 p15s5 6.12292e-10
Rp15s6 p15s5 pl 0.952549
Cp15s6 p15s5 pl 6.75548e-09
Tp pl 0 rxp 0 z0=50 td=1.048880e-08 rel=10

* n side
Ctxn txn 0 2e-13
Cn0 txn 0 3.52675e-14
Rn0d0 txn n0d0 43603
Cn0d0 n0d0 0 1.5072e-13
Rn0d1 txn n0d1 6733.51
Cn0d1 n0d1 0 9.73107e-13
Rn0d2 txn n0d2 2676.61
Cn0d2 n0d2 0 2.30367e-13
Rn0d3 txn n0d3 738.888
Cn0d3 n0d3 0 1.34848e-13
Rn0d4 txn n0d4 77.7247
Cn0d4 n0d4 0 1.67071e-13
Cn1 n1 0 7.05351e-14
Rn1d0 n1 n1d0 21801.5
Cn1d0 n1d0 0 3.0144e-13
Rn1d1 n1 n1d1 3366.76
Cn1d1 n1d1 0 1.94621e-12
Rn1d2 n1 n1d2 1338.31
Cn1d2 n1d2 0 4.60734e-13
Rn1d3 n1 n1d3 369.444
Cn1d3 n1d3 0 2.69695e-13
Rn1d4 n1 n1d4 38.8624
Cn1d4 n1d4 0 3.34142e-13
Cn2 n2 0 7.05351e-14
Rn2d0 n2 n2d0 21801.5
Cn2d0 n2d0 0 3.0144e-13
Rn2d1 n2 n2d1 3366.76
Cn2d1 n2d1 0 1.94621e-12
Rn2d2 n2 n2d2 1338.31
Cn2d2 n2d2 0 4.60734e-13
Rn2d3 n2 n2d3 369.444
Cn2d3 n2d3 0 2.69695e-13
Rn2d4 n2 n2d4 38.8624
Cn2d4 n2d4 0 3.34142e-13
Cn3 n3 0 7.05351e-14
Rn3d0 n3 n3d0 21801.5
Cn3d0 n3d0 0 3.0144e-13
Rn3d1 n3 n3d1 3366.76
Cn3d1 n3d1 0 1.94621e-12
Rn3d2 n3 n3d2 1338.31
Cn3d2 n3d2 0 4.60734e-13
Rn3d3 n3 n3d3 369.444
Cn3d3 n3d3 0 2.69695e-13
Rn3d4 n3 n3d4 38.8624
Cn3d4 n3d4 0 3.34142e-13
Cn4 n4 0 7.05351e-14
Rn4d0 n4 n4d0 21801.5
Cn4d0 n4d0 0 3.0144e-13
Rn4d1 n4 n4d1 3366.76
Cn4d1 n4d1 0 1.94621e-12
Rn4d2 n4 n4d2 1338.31
Cn4d2 n4d2 0 4.60734e-13
Rn4d3 n4 n4d3 369.444
Cn4d3 n4d3 0 2.69695e-13
Rn4d4 n4 n4d4 38.8624
Cn4d4 n4d4 0 3.34142e-13
Cn5 n5 0 7.05351e-14
Rn5d0 n5 n5d0 21801.5
Cn5d0 n5d0 0 3.0144e-13
Rn5d1 n5 n5d1 3366.76
Cn5d1 n5d1 0 1.94621e-12
Rn5d2 n5 n5d2 1338.31
Cn5d2 n5d2 0 4.60734e-13
Rn5d3 n5 n5d3 369.444
Cn5d3 n5d3 0 2.69695e-13
Rn5d4 n5 n5d4 38.8624
Cn5d4 n5d4 0 3.34142e-13
Cn6 n6 0 7.05351e-14
Rn6d0 n6 n6d0 21801.5
Cn6d0 n6d0 0 3.0144e-13
Rn6d1 n6 n6d1 3366.76
Cn6d1 n6d1 0 1.94621e-12
Rn6d2 n6 n6d2 1338.31
Cn6d2 n6d2 0 4.60734e-13
Rn6d3 n6 n6d3 369.444
Cn6d3 n6d3 0 2.69695e-13
Rn6d4 n6 n6d4 38.8624
Cn6d4 n6d4 0 3.34142e-13
Cn7 n7 0 7.05351e-14
Rn7d0 n7 n7d0 21801.5
Cn7d0 n7d0 0 3.0144e-13
Rn7d1 n7 n7d1 3366.76
Cn7d1 n7d1 0 1.94621e-12
Rn7d2 n7 n7d2 1338.31
Cn7d2 n7d2 0 4.60734e-13
Rn7d3 n7 n7d3 369.444
Cn7d3 n7d3 0 2.69695e-13
Rn7d4 n7 n7d4 38.8624
Cn7d4 n7d4 0 3.34142e-13
Cn8 n8 0 7.05351e-14
Rn8d0 n8 n8d0 21801.5
Cn8d0 n8d0 0 3.0144e-13
Rn8d1 n8 n8d1 3366.76
Cn8d1 n8d1 0 1.94621e-12
Rn8d2 n8 n8d2 1338.31
Cn8d2 n8d2 0 4.60734e-13
Rn8d3 n8 n8d3 369.444
Cn8d3 n8d3 0 2.69695e-13
Rn8d4 n8 n8d4 38.8624
Cn8d4 n8d4 0 3.34142e-13
Cn9 n9 0 7.05351e-14
Rn9d0 n9 n9d0 21801.5
Cn9d0 n9d0 0 3.0144e-13
Rn9d1 n9 n9d1 3366.76
Cn9d1 n9d1 0 1.94621e-12
Rn9d2 n9 n9d2 1338.31
Cn9d2 n9d2 0 4.60734e-13
Rn9d3 n9 n9d3 369.444
Cn9d3 n9d3 0 2.69695e-13
Rn9d4 n9 n9d4 38.8624
Cn9d4 n9d4 0 3.34142e-13
Cn10 n10 0 7.05351e-14
Rn10d0 n10 n10d0 21801.5
Cn10d0 n10d0 0 3.0144e-13
Rn10d1 n10 n10d1 3366.76
Cn10d1 n10d1 0 1.94621e-12
Rn10d2 n10 n10d2 1338.31
Cn10d2 n10d2 0 4.60734e-13
Rn10d3 n10 n10d3 369.444
Cn10d3 n10d3 0 2.69695e-13
Rn10d4 n10 n10d4 38.8624
Cn10d4 n10d4 0 3.34142e-13
Cn11 n11 0 7.05351e-14
Rn11d0 n11 n11d0 21801.5
Cn11d0 n11d0 0 3.0144e-13
Rn11d1 n11 n11d1 3366.76
Cn11d1 n11d1 0 1.94621e-12
Rn11d2 n11 n11d2 1338.31
Cn11d2 n11d2 0 4.60734e-13
Rn11d3 n11 n11d3 369.444
Cn11d3 n11d3 0 2.69695e-13
Rn11d4 n11 n11d4 38.8624
Cn11d4 n11d4 0 3.34142e-13
Cn12 n12 0 7.05351e-14
Rn12d0 n12 n12d0 21801.5
Cn12d0 n12d0 0 3.0144e-13
Rn12d1 n12 n12d1 3366.76
Cn12d1 n12d1 0 1.94621e-12
Rn12d2 n12 n12d2 1338.31
Cn12d2 n12d2 0 4.60734e-13
Rn12d3 n12 n12d3 369.444
Cn12d3 n12d3 0 2.69695e-13
Rn12d4 n12 n12d4 38.8624
Cn12d4 n12d4 0 3.34142e-13
Cn13 n13 0 7.05351e-14
Rn13d0 n13 n13d0 21801.5
Cn13d0 n13d0 0 3.0144e-13
Rn13d1 n13 n13d1 3366.76
Cn13d1 n13d1 0 1.94621e-12
Rn13d2 n13 n13d2 1338.31
Cn13d2 n13d2 0 4.60734e-13
Rn13d3 n13 n13d3 369.444
Cn13d3 n13d3 0 2.69695e-13
Rn13d4 n13 n13d4 38.8624
Cn13d4 n13d4 0 3.34142e-13
Cn14 n14 0 7.05351e-14
Rn14d0 n14 n14d0 21801.5
Cn14d0 n14d0 0 3.0144e-13
Rn14d1 n14 n14d1 3366.76
Cn14d1 n14d1 0 1.94621e-12
Rn14d2 n14 n14d2 1338.31
Cn14d2 n14d2 0 4.60734e-13
Rn14d3 n14 n14d3 369.444
Cn14d3 n14d3 0 2.69695e-13
Rn14d4 n14 n14d4 38.8624
Cn14d4 n14d4 0 3.34142e-13
Cn15 n15 0 7.05351e-14
Rn15d0 n15 n15d0 21801.5
Cn15d0 n15d0 0 3.0144e-13
Rn15d1 n15 n15d1 3366.76
Cn15d1 n15d1 0 1.94621e-12
Rn15d2 n15 n15d2 1338.31
Cn15d2 n15d2 0 4.60734e-13
Rn15d3 n15 n15d3 369.444
Cn15d3 n15d3 0 2.69695e-13
Rn15d4 n15 n15d4 38.8624
Cn15d4 n15d4 0 3.34142e-13
Cn16 nl 0 3.52675e-14
Rn16d0 nl n16d0 43603
Cn16d0 n16d0 0 1.5072e-13
Rn16d1 nl n16d1 6733.51
Cn16d1 n16d1 0 9.73107e-13
Rn16d2 nl n16d2 2676.61
Cn16d2 n16d2 0 2.30367e-13
Rn16d3 nl n16d3 738.888
Cn16d3 n16d3 0 1.34848e-13
Rn16d4 nl n16d4 77.7247
Cn16d4 n16d4 0 1.67071e-13
Rn0s0 txn n0s0 0.0522742
Ln0s1 n0s0 n0s1 7.20675e-10
Rn0s2 n0s1 n0s2 0.985119
Ln0s2 n0s1 n0s2 3.47652e-09
Rn0s3 n0s2 n0s3 0.720156
Ln0s3 n0s2 n0s3 8.76821e-10
Rn0s4 n0s3 n0s4 3.52928
Ln0s4 n0s3 n0s4 8.39032e-10
Rn0s5 n0s4 n0s5 15.4206
Ln0s5 n0s4 n0s5 6.12292e-10
Rn0s6 n0s5 n1 0.952549
Cn0s6 n0s5 n1 6.75548e-09
Rn1s0 n1 n1s0 0.0522742
Ln1s1 n1s0 n1s1 7.20675e-10
Rn1s2 n1s1 n1s2 0.985119
Ln1s2 n1s1 n1s2 3.47652e-09
Rn1s3 n1s2 n1s3 0.720156
Ln1s3 n1s2 n1s3 8.76821e-10
Rn1s4 n1s3 n1s4 3.52928
Ln1s4 n1s3 n1s4 8.39032e-10
Rn1s5 n1s4 n1s5 15.4206
Ln1s5 n1s4 n1s5 6.12292e-10
Rn1s6 n1s5 n2 0.952549
Cn1s6 n1s5 n2 6.75548e-09
Rn2s0 n2 n2s0 0.0522742
Ln2s1 n2s0 n2s1 7.20675e-10
Rn2s2 n2s1 n2s2 0.985119
Ln2s2 n2s1 n2s2 3.47652e-09
Rn2s3 n2s2 n2s3 0.720156
Ln2s3 n2s2 n2s3 8.76821e-10
Rn2s4 n2s3 n2s4 3.52928
Ln2s4 n2s3 n2s4 8.39032e-10
Rn2s5 n2s4 n2s5 15.4206
Ln2s5 n2s4 n2s5 6.12292e-10
Rn2s6 n2s5 n3 0.952549
Cn2s6 n2s5 n3 6.75548e-09
Rn3s0 n3 n3s0 0.0522742
Ln3s1 n3s0 n3s1 7.20675e-10
Rn3s2 n3s1 n3s2 0.985119
Ln3s2 n3s1 n3s2 3.47652e-09
Rn3s3 n3s2 n3s3 0.720156
Ln3s3 n3s2 n3s3 8.76821e-10
Rn3s4 n3s3 n3s4 3.52928
Ln3s4 n3s3 n3s4 8.39032e-10
Rn3s5 n3s4 n3s5 15.4206
Ln3s5 n3s4 n3s5 6.12292e-10
Rn3s6 n3s5 n4 0.952549
Cn3s6 n3s5 n4 6.75548e-09
Rn4s0 n4 n4s0 0.0522742
Ln4s1 n4s0 n4s1 7.20675e-10
Rn4s2 n4s1 n4s2 0.985119
Ln4s2 n4s1 n4s2 3.47652e-09
Rn4s3 n4s2 n4s3 0.720156
Ln4s3 n4s2 n4s3 8.76821e-10
Rn4s4 n4s3 n4s4 3.52928
Ln4s4 n4s3 n4s4 8.39032e-10
Rn4s5 n4s4 n4s5 15.4206
Ln4s5 n4s4 n4s5 6.12292e-10
Rn4s6 n4s5 n5 0.952549
Cn4s6 n4s5 n5 6.75548e-09
Rn5s0 n5 n5s0 0.0522742
Ln5s1 n5s0 n5s1 7.20675e-10
Rn5s2 n5s1 n5s2 0.985119
Ln5s2 n5s1 n5s2 3.47652e-09
Rn5s3 n5s2 n5s3 0.720156
Ln5s3 n5s2 n5s3 8.76821e-10
Rn5s4 n5s3 n5s4 3.52928
Ln5s4 n5s3 n5s4 8.39032e-10
Rn5s5 n5s4 n5s5 15.4206
Ln5s5 n5s4 n5s5 6.12292e-10
Rn5s6 n5s5 n6 0.952549
Cn5s6 n5s5 n6 6.75548e-09
Rn6s0 n6 n6s0 0.0522742
Ln6s1 n6s0 n6s1 7.20675e-10
Rn6s2 n6s1 n6s2 0.985119
Ln6s2 n6s1 n6s2 3.47652e-09
Rn6s3 n6s2 n6s3 0.720156
Ln6s3 n6s2 n6s3 8.76821e-10
Rn6s4 n6s3 n6s4 3.52928
Ln6s4 n6s3 n6s4 8.39032e-10
Rn6s5 n6s4 n6s5 15.4206
Ln6s5 n6s4 n6s5 6.12292e-10
Rn6s6 n6s5 n7 0.952549
Cn6s6 n6s5 n7 6.75548e-09
Rn7s0 n7 n7s0 0.0522742
Ln7s1 n7s0 n7s1 7.20675e-10
Rn7s2 n7s1 n7s2 0.985119
Ln7s2 n7s1 n7s2 3.47652e-09
Rn7s3 n7s2 n7s3 0.720156
Ln7s3 n7s2 n7s3 8.76821e-10
Rn7s4 n7s3 n7s4 3.52928
Ln7s4 n7s3 n7s4 8.39032e-10
Rn7s5 n7s4 n7s5 15.4206
Ln7s5 n7s4 n7s5 6.12292e-10
Rn7s6 n7s5 n8 0.952549
Cn7s6 n7s5 n8 6.75548e-09
Rn8s0 n8 n8s0 0.0522742
Ln8s1 n8s0 n8s1 7.20675e-10
Rn8s2 n8s1 n8s2 0.985119
Ln8s2 n8s1 n8s2 3.47652e-09
Rn8s3 n8s2 n8s3 0.720156
Ln8s3 n8s2 n8s3 8.76821e-10
Rn8s4 n8s3 n8s4 3.52928
Ln8s4 n8s3 n8s4 8.39032e-10
Rn8s5 n8s4 n8s5 15.4206
Ln8s5 n8s4 n8s5 6.12292e-10
Rn8s6 n8s5 n9 0.952549
Cn8s6 n8s5 n9 6.75548e-09
Rn9s0 n9 n9s0 0.0522742
Ln9s1 n9s0 n9s1 7.20675e-10
Rn9s2 n9s1 n9s2 0.985119
Ln9s2 n9s1 n9s2 3.47652e-09
Rn9s3 n9s2 n9s3 0.720156
Ln9s3 n9s2 n9s3 8.76821e-10
Rn9s4 n9s3 n9s4 3.52928
Ln9s4 n9s3 n9s4 8.39032e-10
Rn9s5 n9s4 n9s5 15.4206
Ln9s5 n9s4 n9s5 6.12292e-10
Rn9s6 n9s5 n10 0.952549
Cn9s6 n9s5 n10 6.75548e-09
Rn10s0 n10 n10s0 0.0522742
Ln10s1 n10s0 n10s1 7.20675e-10
Rn10s2 n10s1 n10s2 0.985119
Ln10s2 n10s1 n10s2 3.47652e-09
Rn10s3 n10s2 n10s3 0.720156
Ln10s3 n10s2 n10s3 8.76821e-10
Rn10s4 n10s3 n10s4 3.52928
Ln10s4 n10s3 n10s4 8.39032e-10
Rn10s5 n10s4 n10s5 15.4206
Ln10s5 n10s4 n10s5 6.12292e-10
Rn10s6 n10s5 n11 0.952549
Cn10s6 n10s5 n11 6.75548e-09
Rn11s0 n11 n11s0 0.0522742
Ln11s1 n11s0 n11s1 7.20675e-10
Rn11s2 n11s1 n11s2 0.985119
Ln11s2 n11s1 n11s2 3.47652e-09
Rn11s3 n11s2 n11s3 0.720156
Ln11s3 n11s2 n11s3 8.76821e-10
Rn11s4 n11s3 n11s4 3.52928
Ln11s4 n11s3 n11s4 8.39032e-10
Rn11s5 n11s4 n11s5 15.4206
Ln11s5 n11s4 n11s5 6.12292e-10
Rn11s6 n11s5 n12 0.952549
Cn11s6 n11s5 n12 6.75548e-09
Rn12s0 n12 n12s0 0.0522742
Ln12s1 n12s0 n12s1 7.20675e-10
Rn12s2 n12s1 n12s2 0.985119
Ln12s2 n12s1 n12s2 3.47652e-09
Rn12s3 n12s2 n12s3 0.720156
Ln12s3 n12s2 n12s3 8.76821e-10
Rn12s4 n12s3 n12s4 3.52928
Ln12s4 n12s3 n12s4 8.39032e-10
Rn12s5 n12s4 n12s5 15.4206
Ln12s5 n12s4 n12s5 6.12292e-10
Rn12s6 n12s5 n13 0.952549
Cn12s6 n12s5 n13 6.75548e-09
Rn13s0 n13 n13s0 0.0522742
Ln13s1 n13s0 n13s1 7.20675e-10
Rn13s2 n13s1 n13s2 0.985119
Ln13s2 n13s1 n13s2 3.47652e-09
Rn13s3 n13s2 n13s3 0.720156
Ln13s3 n13s2 n13s3 8.76821e-10
Rn13s4 n13s3 n13s4 3.52928
Ln13s4 n13s3 n13s4 8.39032e-10
Rn13s5 n13s4 n13s5 15.4206
Ln13s5 n13s4 n13s5 6.12292e-10
Rn13s6 n13s5 n14 0.952549
Cn13s6 n13s5 n14 6.75548e-09
Rn14s0 n14 n14s0 0.0522742
Ln14s1 n14s0 n14s1 7.20675e-10
Rn14s2 n14s1 n14s2 0.985119
Ln14s2 n14s1 n14s2 3.47652e-09
Rn14s3 n14s2 n14s3 0.720156
Ln14s3 n14s2 n14s3 8.76821e-10
Rn14s4 n14s3 n14s4 3.52928
Ln14s4 n14s3 n14s4 8.39032e-10
Rn14s5 n14s4 n14s5 15.4206
Ln14s5 n14s4 n14s5 6.12292e-10
Rn14s6 n14s5 n15 0.952549
Cn14s6 n14s5 n15 6.75548e-09
Rn15s0 n15 n15s0 0.0522742
Ln15s1 n15s0 n15s1 7.20675e-10
Rn15s2 n15s1 n15s2 0.985119
Ln15s2 n15s1 n15s2 3.47652e-09
Rn15s3 n15s2 n15s3 0.720156
Ln15s3 n15s2 n15s3 8.76821e-10
Rn15s4 n15s3 n15s4 3.52928
Ln15s4 n15s3 n15s4 8.39032e-10
Rn15s5 n15s4 n15s5 15.4206
Ln15s5 n15s4 n15s5 6.12292e-10
Rn15s6 n15s5 nl 0.952549
Cn15s6 n15s5 nl 6.75548e-09
Tn nl 0 rxn 0 z0=50 td=1.048880e-08 rel=10

.ends channel
