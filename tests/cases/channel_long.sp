* channel
* board trace 2.7880 m, 24.00 dB at 1 GHz with both end caps, 16-section ladder per side, 17.9865 ns in the T lines
* written by model/spice_channel.py (python3 -m model.channel --spice FILE); do not edit
.subckt channel txp txn rxp rxn

* p side
Ctxp txp 0 2e-13
Cp0 txp 0 1.27269e-13
Rp0d0 txp p0d0 31611.4
Cp0d0 p0d0 0 3.92385e-13
Rp0d1 txp p0d1 5134.72
Cp0d1 p0d1 0 2.41564e-12
Rp0d2 txp p0d2 3023.71
Cp0d2 p0d2 0 4.04075e-13
Rp0d3 txp p0d3 970.995
Cp0d3 p0d3 0 2.63831e-13
Rp0d4 txp p0d4 82.3782
Cp0d4 p0d4 0 3.48903e-13
Cp1 p1 0 2.54537e-13
Rp1d0 p1 p1d0 15805.7
Cp1d0 p1d0 0 7.84769e-13
Rp1d1 p1 p1d1 2567.36
Cp1d1 p1d1 0 4.83127e-12
Rp1d2 p1 p1d2 1511.86
Cp1d2 p1d2 0 8.08151e-13
Rp1d3 p1 p1d3 485.498
Cp1d3 p1d3 0 5.27662e-13
Rp1d4 p1 p1d4 41.1891
Cp1d4 p1d4 0 6.97806e-13
Cp2 p2 0 2.54537e-13
Rp2d0 p2 p2d0 15805.7
Cp2d0 p2d0 0 7.84769e-13
Rp2d1 p2 p2d1 2567.36
Cp2d1 p2d1 0 4.83127e-12
Rp2d2 p2 p2d2 1511.86
Cp2d2 p2d2 0 8.08151e-13
Rp2d3 p2 p2d3 485.498
Cp2d3 p2d3 0 5.27662e-13
Rp2d4 p2 p2d4 41.1891
Cp2d4 p2d4 0 6.97806e-13
Cp3 p3 0 2.54537e-13
Rp3d0 p3 p3d0 15805.7
Cp3d0 p3d0 0 7.84769e-13
Rp3d1 p3 p3d1 2567.36
Cp3d1 p3d1 0 4.83127e-12
Rp3d2 p3 p3d2 1511.86
Cp3d2 p3d2 0 8.08151e-13
Rp3d3 p3 p3d3 485.498
Cp3d3 p3d3 0 5.27662e-13
Rp3d4 p3 p3d4 41.1891
Cp3d4 p3d4 0 6.97806e-13
Cp4 p4 0 2.54537e-13
Rp4d0 p4 p4d0 15805.7
Cp4d0 p4d0 0 7.84769e-13
Rp4d1 p4 p4d1 2567.36
Cp4d1 p4d1 0 4.83127e-12
Rp4d2 p4 p4d2 1511.86
Cp4d2 p4d2 0 8.08151e-13
Rp4d3 p4 p4d3 485.498
Cp4d3 p4d3 0 5.27662e-13
Rp4d4 p4 p4d4 41.1891
Cp4d4 p4d4 0 6.97806e-13
Cp5 p5 0 2.54537e-13
Rp5d0 p5 p5d0 15805.7
Cp5d0 p5d0 0 7.84769e-13
Rp5d1 p5 p5d1 2567.36
Cp5d1 p5d1 0 4.83127e-12
Rp5d2 p5 p5d2 1511.86
Cp5d2 p5d2 0 8.08151e-13
Rp5d3 p5 p5d3 485.498
Cp5d3 p5d3 0 5.27662e-13
Rp5d4 p5 p5d4 41.1891
Cp5d4 p5d4 0 6.97806e-13
Cp6 p6 0 2.54537e-13
Rp6d0 p6 p6d0 15805.7
Cp6d0 p6d0 0 7.84769e-13
Rp6d1 p6 p6d1 2567.36
Cp6d1 p6d1 0 4.83127e-12
Rp6d2 p6 p6d2 1511.86
Cp6d2 p6d2 0 8.08151e-13
Rp6d3 p6 p6d3 485.498
Cp6d3 p6d3 0 5.27662e-13
Rp6d4 p6 p6d4 41.1891
Cp6d4 p6d4 0 6.97806e-13
Cp7 p7 0 2.54537e-13
Rp7d0 p7 p7d0 15805.7
Cp7d0 p7d0 0 7.84769e-13
Rp7d1 p7 p7d1 2567.36
Cp7d1 p7d1 0 4.83127e-12
Rp7d2 p7 p7d2 1511.86
Cp7d2 p7d2 0 8.08151e-13
Rp7d3 p7 p7d3 485.498
Cp7d3 p7d3 0 5.27662e-13
Rp7d4 p7 p7d4 41.1891
Cp7d4 p7d4 0 6.97806e-13
Cp8 p8 0 2.54537e-13
Rp8d0 p8 p8d0 15805.7
Cp8d0 p8d0 0 7.84769e-13
Rp8d1 p8 p8d1 2567.36
Cp8d1 p8d1 0 4.83127e-12
Rp8d2 p8 p8d2 1511.86
Cp8d2 p8d2 0 8.08151e-13
Rp8d3 p8 p8d3 485.498
Cp8d3 p8d3 0 5.27662e-13
Rp8d4 p8 p8d4 41.1891
Cp8d4 p8d4 0 6.97806e-13
Cp9 p9 0 2.54537e-13
Rp9d0 p9 p9d0 15805.7
Cp9d0 p9d0 0 7.84769e-13
Rp9d1 p9 p9d1 2567.36
Cp9d1 p9d1 0 4.83127e-12
Rp9d2 p9 p9d2 1511.86
Cp9d2 p9d2 0 8.08151e-13
Rp9d3 p9 p9d3 485.498
Cp9d3 p9d3 0 5.27662e-13
Rp9d4 p9 p9d4 41.1891
Cp9d4 p9d4 0 6.97806e-13
Cp10 p10 0 2.54537e-13
Rp10d0 p10 p10d0 15805.7
Cp10d0 p10d0 0 7.84769e-13
Rp10d1 p10 p10d1 2567.36
Cp10d1 p10d1 0 4.83127e-12
Rp10d2 p10 p10d2 1511.86
Cp10d2 p10d2 0 8.08151e-13
Rp10d3 p10 p10d3 485.498
Cp10d3 p10d3 0 5.27662e-13
Rp10d4 p10 p10d4 41.1891
Cp10d4 p10d4 0 6.97806e-13
Cp11 p11 0 2.54537e-13
Rp11d0 p11 p11d0 15805.7
Cp11d0 p11d0 0 7.84769e-13
Rp11d1 p11 p11d1 2567.36
Cp11d1 p11d1 0 4.83127e-12
Rp11d2 p11 p11d2 1511.86
Cp11d2 p11d2 0 8.08151e-13
Rp11d3 p11 p11d3 485.498
Cp11d3 p11d3 0 5.27662e-13
Rp11d4 p11 p11d4 41.1891
Cp11d4 p11d4 0 6.97806e-13
Cp12 p12 0 2.54537e-13
Rp12d0 p12 p12d0 15805.7
Cp12d0 p12d0 0 7.84769e-13
Rp12d1 p12 p12d1 2567.36
Cp12d1 p12d1 0 4.83127e-12
Rp12d2 p12 p12d2 1511.86
Cp12d2 p12d2 0 8.08151e-13
Rp12d3 p12 p12d3 485.498
Cp12d3 p12d3 0 5.27662e-13
Rp12d4 p12 p12d4 41.1891
Cp12d4 p12d4 0 6.97806e-13
Cp13 p13 0 2.54537e-13
Rp13d0 p13 p13d0 15805.7
Cp13d0 p13d0 0 7.84769e-13
Rp13d1 p13 p13d1 2567.36
Cp13d1 p13d1 0 4.83127e-12
Rp13d2 p13 p13d2 1511.86
Cp13d2 p13d2 0 8.08151e-13
Rp13d3 p13 p13d3 485.498
Cp13d3 p13d3 0 5.27662e-13
Rp13d4 p13 p13d4 41.1891
Cp13d4 p13d4 0 6.97806e-13
Cp14 p14 0 2.54537e-13
Rp14d0 p14 p14d0 15805.7
Cp14d0 p14d0 0 7.84769e-13
Rp14d1 p14 p14d1 2567.36
Cp14d1 p14d1 0 4.83127e-12
Rp14d2 p14 p14d2 1511.86
Cp14d2 p14d2 0 8.08151e-13
Rp14d3 p14 p14d3 485.498
Cp14d3 p14d3 0 5.27662e-13
Rp14d4 p14 p14d4 41.1891
Cp14d4 p14d4 0 6.97806e-13
Cp15 p15 0 2.54537e-13
Rp15d0 p15 p15d0 15805.7
Cp15d0 p15d0 0 7.84769e-13
Rp15d1 p15 p15d1 2567.36
Cp15d1 p15d1 0 4.83127e-12
Rp15d2 p15 p15d2 1511.86
Cp15d2 p15d2 0 8.08151e-13
Rp15d3 p15 p15d3 485.498
Cp15d3 p15d3 0 5.27662e-13
Rp15d4 p15 p15d4 41.1891
Cp15d4 p15d4 0 6.97806e-13
Cp16 pl 0 1.27269e-13
Rp16d0 pl p16d0 31611.4
Cp16d0 p16d0 0 3.92385e-13
Rp16d1 pl p16d1 5134.72
Cp16d1 p16d1 0 2.41564e-12
Rp16d2 pl p16d2 3023.71
Cp16d2 p16d2 0 4.04075e-13
Rp16d3 pl p16d3 970.995
Cp16d3 p16d3 0 2.63831e-13
Rp16d4 pl p16d4 82.3782
Cp16d4 p16d4 0 3.48903e-13
Rp0s0 txp p0s0 0.794353
Lp0s1 p0s0 p0s1 1.55252e-09
Rp0s2 p0s1 p0s2 1.18763
Lp0s2 p0s1 p0s2 3.98513e-09
Rp0s3 p0s2 p0s3 2.94019
Lp0s3 p0s2 p0s3 1.68826e-09
Rp0s4 p0s3 p0s4 13.3814
Lp0s4 p0s3 p0s4 1.37363e-09
Rp0s5 p0s4 p0s5 0.154453
Cp0s5 p0s4 p0s5 1.13382e-07
Rp0s6 p0s5 p1 0.772136
Cp0s6 p0s5 p1 2.26823e-08
Rp1s0 p1 p1s0 0.794353
Lp1s1 p1s0 p1s1 1.55252e-09
Rp1s2 p1s1 p1s2 1.18763
Lp1s2 p1s1 p1s2 3.98513e-09
Rp1s3 p1s2 p1s3 2.94019
Lp1s3 p1s2 p1s3 1.68826e-09
Rp1s4 p1s3 p1s4 13.3814
Lp1s4 p1s3 p1s4 1.37363e-09
Rp1s5 p1s4 p1s5 0.154453
Cp1s5 p1s4 p1s5 1.13382e-07
Rp1s6 p1s5 p2 0.772136
Cp1s6 p1s5 p2 2.26823e-08
Rp2s0 p2 p2s0 0.794353
Lp2s1 p2s0 p2s1 1.55252e-09
Rp2s2 p2s1 p2s2 1.18763
Lp2s2 p2s1 p2s2 3.98513e-09
Rp2s3 p2s2 p2s3 2.94019
Lp2s3 p2s2 p2s3 1.68826e-09
Rp2s4 p2s3 p2s4 13.3814
Lp2s4 p2s3 p2s4 1.37363e-09
Rp2s5 p2s4 p2s5 0.154453
Cp2s5 p2s4 p2s5 1.13382e-07
Rp2s6 p2s5 p3 0.772136
Cp2s6 p2s5 p3 2.26823e-08
Rp3s0 p3 p3s0 0.794353
Lp3s1 p3s0 p3s1 1.55252e-09
Rp3s2 p3s1 p3s2 1.18763
Lp3s2 p3s1 p3s2 3.98513e-09
Rp3s3 p3s2 p3s3 2.94019
Lp3s3 p3s2 p3s3 1.68826e-09
Rp3s4 p3s3 p3s4 13.3814
Lp3s4 p3s3 p3s4 1.37363e-09
Rp3s5 p3s4 p3s5 0.154453
Cp3s5 p3s4 p3s5 1.13382e-07
Rp3s6 p3s5 p4 0.772136
Cp3s6 p3s5 p4 2.26823e-08
Rp4s0 p4 p4s0 0.794353
Lp4s1 p4s0 p4s1 1.55252e-09
Rp4s2 p4s1 p4s2 1.18763
Lp4s2 p4s1 p4s2 3.98513e-09
Rp4s3 p4s2 p4s3 2.94019
Lp4s3 p4s2 p4s3 1.68826e-09
Rp4s4 p4s3 p4s4 13.3814
Lp4s4 p4s3 p4s4 1.37363e-09
Rp4s5 p4s4 p4s5 0.154453
Cp4s5 p4s4 p4s5 1.13382e-07
Rp4s6 p4s5 p5 0.772136
Cp4s6 p4s5 p5 2.26823e-08
Rp5s0 p5 p5s0 0.794353
Lp5s1 p5s0 p5s1 1.55252e-09
Rp5s2 p5s1 p5s2 1.18763
Lp5s2 p5s1 p5s2 3.98513e-09
Rp5s3 p5s2 p5s3 2.94019
Lp5s3 p5s2 p5s3 1.68826e-09
Rp5s4 p5s3 p5s4 13.3814
Lp5s4 p5s3 p5s4 1.37363e-09
Rp5s5 p5s4 p5s5 0.154453
Cp5s5 p5s4 p5s5 1.13382e-07
Rp5s6 p5s5 p6 0.772136
Cp5s6 p5s5 p6 2.26823e-08
Rp6s0 p6 p6s0 0.794353
Lp6s1 p6s0 p6s1 1.55252e-09
Rp6s2 p6s1 p6s2 1.18763
Lp6s2 p6s1 p6s2 3.98513e-09
Rp6s3 p6s2 p6s3 2.94019
Lp6s3 p6s2 p6s3 1.68826e-09
Rp6s4 p6s3 p6s4 13.3814
Lp6s4 p6s3 p6s4 1.37363e-09
Rp6s5 p6s4 p6s5 0.154453
Cp6s5 p6s4 p6s5 1.13382e-07
Rp6s6 p6s5 p7 0.772136
Cp6s6 p6s5 p7 2.26823e-08
Rp7s0 p7 p7s0 0.794353
Lp7s1 p7s0 p7s1 1.55252e-09
Rp7s2 p7s1 p7s2 1.18763
Lp7s2 p7s1 p7s2 3.98513e-09
Rp7s3 p7s2 p7s3 2.94019
Lp7s3 p7s2 p7s3 1.68826e-09
Rp7s4 p7s3 p7s4 13.3814
Lp7s4 p7s3 p7s4 1.37363e-09
Rp7s5 p7s4 p7s5 0.154453
Cp7s5 p7s4 p7s5 1.13382e-07
Rp7s6 p7s5 p8 0.772136
Cp7s6 p7s5 p8 2.26823e-08
Rp8s0 p8 p8s0 0.794353
Lp8s1 p8s0 p8s1 1.55252e-09
Rp8s2 p8s1 p8s2 1.18763
Lp8s2 p8s1 p8s2 3.98513e-09
Rp8s3 p8s2 p8s3 2.94019
Lp8s3 p8s2 p8s3 1.68826e-09
Rp8s4 p8s3 p8s4 13.3814
Lp8s4 p8s3 p8s4 1.37363e-09
Rp8s5 p8s4 p8s5 0.154453
Cp8s5 p8s4 p8s5 1.13382e-07
Rp8s6 p8s5 p9 0.772136
Cp8s6 p8s5 p9 2.26823e-08
Rp9s0 p9 p9s0 0.794353
Lp9s1 p9s0 p9s1 1.55252e-09
Rp9s2 p9s1 p9s2 1.18763
Lp9s2 p9s1 p9s2 3.98513e-09
Rp9s3 p9s2 p9s3 2.94019
Lp9s3 p9s2 p9s3 1.68826e-09
Rp9s4 p9s3 p9s4 13.3814
Lp9s4 p9s3 p9s4 1.37363e-09
Rp9s5 p9s4 p9s5 0.154453
Cp9s5 p9s4 p9s5 1.13382e-07
Rp9s6 p9s5 p10 0.772136
Cp9s6 p9s5 p10 2.26823e-08
Rp10s0 p10 p10s0 0.794353
Lp10s1 p10s0 p10s1 1.55252e-09
Rp10s2 p10s1 p10s2 1.18763
Lp10s2 p10s1 p10s2 3.98513e-09
Rp10s3 p10s2 p10s3 2.94019
Lp10s3 p10s2 p10s3 1.68826e-09
Rp10s4 p10s3 p10s4 13.3814
Lp10s4 p10s3 p10s4 1.37363e-09
Rp10s5 p10s4 p10s5 0.154453
Cp10s5 p10s4 p10s5 1.13382e-07
Rp10s6 p10s5 p11 0.772136
Cp10s6 p10s5 p11 2.26823e-08
Rp11s0 p11 p11s0 0.794353
Lp11s1 p11s0 p11s1 1.55252e-09
Rp11s2 p11s1 p11s2 1.18763
Lp11s2 p11s1 p11s2 3.98513e-09
Rp11s3 p11s2 p11s3 2.94019
Lp11s3 p11s2 p11s3 1.68826e-09
Rp11s4 p11s3 p11s4 13.3814
Lp11s4 p11s3 p11s4 1.37363e-09
Rp11s5 p11s4 p11s5 0.154453
Cp11s5 p11s4 p11s5 1.13382e-07
Rp11s6 p11s5 p12 0.772136
Cp11s6 p11s5 p12 2.26823e-08
Rp12s0 p12 p12s0 0.794353
Lp12s1 p12s0 p12s1 1.55252e-09
Rp12s2 p12s1 p12s2 1.18763
Lp12s2 p12s1 p12s2 3.98513e-09
Rp12s3 p12s2 p12s3 2.94019
Lp12s3 p12s2 p12s3 1.68826e-09
Rp12s4 p12s3 p12s4 13.3814
Lp12s4 p12s3 p12s4 1.37363e-09
Rp12s5 p12s4 p12s5 0.154453
Cp12s5 p12s4 p12s5 1.13382e-07
Rp12s6 p12s5 p13 0.772136
Cp12s6 p12s5 p13 2.26823e-08
Rp13s0 p13 p13s0 0.794353
Lp13s1 p13s0 p13s1 1.55252e-09
Rp13s2 p13s1 p13s2 1.18763
Lp13s2 p13s1 p13s2 3.98513e-09
Rp13s3 p13s2 p13s3 2.94019
Lp13s3 p13s2 p13s3 1.68826e-09
Rp13s4 p13s3 p13s4 13.3814
Lp13s4 p13s3 p13s4 1.37363e-09
Rp13s5 p13s4 p13s5 0.154453
Cp13s5 p13s4 p13s5 1.13382e-07
Rp13s6 p13s5 p14 0.772136
Cp13s6 p13s5 p14 2.26823e-08
Rp14s0 p14 p14s0 0.794353
Lp14s1 p14s0 p14s1 1.55252e-09
Rp14s2 p14s1 p14s2 1.18763
Lp14s2 p14s1 p14s2 3.98513e-09
Rp14s3 p14s2 p14s3 2.94019
Lp14s3 p14s2 p14s3 1.68826e-09
Rp14s4 p14s3 p14s4 13.3814
Lp14s4 p14s3 p14s4 1.37363e-09
Rp14s5 p14s4 p14s5 0.154453
Cp14s5 p14s4 p14s5 1.13382e-07
Rp14s6 p14s5 p15 0.772136
Cp14s6 p14s5 p15 2.26823e-08
Rp15s0 p15 p15s0 0.794353
Lp15s1 p15s0 p15s1 1.55252e-09
Rp15s2 p15s1 p15s2 1.18763
Lp15s2 p15s1 p15s2 3.98513e-09
Rp15s3 p15s2 p15s3 2.94019
Lp15s3 p15s2 p15s3 1.68826e-09
Rp15s4 p15s3 p15s4 13.3814
Lp15s4 p15s3 p15s4 1.37363e-09
Rp15s5 p15s4 p15s5 0.154453
Cp15s5 p15s4 p15s5 1.13382e-07
Rp15s6 p15s5 pl 0.772136
Cp15s6 p15s5 pl 2.26823e-08
Tp pl 0 rxp 0 z0=50 td=1.798652e-08 rel=10

* n side
Ctxn txn 0 2e-13
Cn0 txn 0 1.27269e-13
Rn0d0 txn n0d0 31611.4
Cn0d0 n0d0 0 3.92385e-13
Rn0d1 txn n0d1 5134.72
Cn0d1 n0d1 0 2.41564e-12
Rn0d2 txn n0d2 3023.71
Cn0d2 n0d2 0 4.04075e-13
Rn0d3 txn n0d3 970.995
Cn0d3 n0d3 0 2.63831e-13
Rn0d4 txn n0d4 82.3782
Cn0d4 n0d4 0 3.48903e-13
Cn1 n1 0 2.54537e-13
Rn1d0 n1 n1d0 15805.7
Cn1d0 n1d0 0 7.84769e-13
Rn1d1 n1 n1d1 2567.36
Cn1d1 n1d1 0 4.83127e-12
Rn1d2 n1 n1d2 1511.86
Cn1d2 n1d2 0 8.08151e-13
Rn1d3 n1 n1d3 485.498
Cn1d3 n1d3 0 5.27662e-13
Rn1d4 n1 n1d4 41.1891
Cn1d4 n1d4 0 6.97806e-13
Cn2 n2 0 2.54537e-13
Rn2d0 n2 n2d0 15805.7
Cn2d0 n2d0 0 7.84769e-13
Rn2d1 n2 n2d1 2567.36
Cn2d1 n2d1 0 4.83127e-12
Rn2d2 n2 n2d2 1511.86
Cn2d2 n2d2 0 8.08151e-13
Rn2d3 n2 n2d3 485.498
Cn2d3 n2d3 0 5.27662e-13
Rn2d4 n2 n2d4 41.1891
Cn2d4 n2d4 0 6.97806e-13
Cn3 n3 0 2.54537e-13
Rn3d0 n3 n3d0 15805.7
Cn3d0 n3d0 0 7.84769e-13
Rn3d1 n3 n3d1 2567.36
Cn3d1 n3d1 0 4.83127e-12
Rn3d2 n3 n3d2 1511.86
Cn3d2 n3d2 0 8.08151e-13
Rn3d3 n3 n3d3 485.498
Cn3d3 n3d3 0 5.27662e-13
Rn3d4 n3 n3d4 41.1891
Cn3d4 n3d4 0 6.97806e-13
Cn4 n4 0 2.54537e-13
Rn4d0 n4 n4d0 15805.7
Cn4d0 n4d0 0 7.84769e-13
Rn4d1 n4 n4d1 2567.36
Cn4d1 n4d1 0 4.83127e-12
Rn4d2 n4 n4d2 1511.86
Cn4d2 n4d2 0 8.08151e-13
Rn4d3 n4 n4d3 485.498
Cn4d3 n4d3 0 5.27662e-13
Rn4d4 n4 n4d4 41.1891
Cn4d4 n4d4 0 6.97806e-13
Cn5 n5 0 2.54537e-13
Rn5d0 n5 n5d0 15805.7
Cn5d0 n5d0 0 7.84769e-13
Rn5d1 n5 n5d1 2567.36
Cn5d1 n5d1 0 4.83127e-12
Rn5d2 n5 n5d2 1511.86
Cn5d2 n5d2 0 8.08151e-13
Rn5d3 n5 n5d3 485.498
Cn5d3 n5d3 0 5.27662e-13
Rn5d4 n5 n5d4 41.1891
Cn5d4 n5d4 0 6.97806e-13
Cn6 n6 0 2.54537e-13
Rn6d0 n6 n6d0 15805.7
Cn6d0 n6d0 0 7.84769e-13
Rn6d1 n6 n6d1 2567.36
Cn6d1 n6d1 0 4.83127e-12
Rn6d2 n6 n6d2 1511.86
Cn6d2 n6d2 0 8.08151e-13
Rn6d3 n6 n6d3 485.498
Cn6d3 n6d3 0 5.27662e-13
Rn6d4 n6 n6d4 41.1891
Cn6d4 n6d4 0 6.97806e-13
Cn7 n7 0 2.54537e-13
Rn7d0 n7 n7d0 15805.7
Cn7d0 n7d0 0 7.84769e-13
Rn7d1 n7 n7d1 2567.36
Cn7d1 n7d1 0 4.83127e-12
Rn7d2 n7 n7d2 1511.86
Cn7d2 n7d2 0 8.08151e-13
Rn7d3 n7 n7d3 485.498
Cn7d3 n7d3 0 5.27662e-13
Rn7d4 n7 n7d4 41.1891
Cn7d4 n7d4 0 6.97806e-13
Cn8 n8 0 2.54537e-13
Rn8d0 n8 n8d0 15805.7
Cn8d0 n8d0 0 7.84769e-13
Rn8d1 n8 n8d1 2567.36
Cn8d1 n8d1 0 4.83127e-12
Rn8d2 n8 n8d2 1511.86
Cn8d2 n8d2 0 8.08151e-13
Rn8d3 n8 n8d3 485.498
Cn8d3 n8d3 0 5.27662e-13
Rn8d4 n8 n8d4 41.1891
Cn8d4 n8d4 0 6.97806e-13
Cn9 n9 0 2.54537e-13
Rn9d0 n9 n9d0 15805.7
Cn9d0 n9d0 0 7.84769e-13
Rn9d1 n9 n9d1 2567.36
Cn9d1 n9d1 0 4.83127e-12
Rn9d2 n9 n9d2 1511.86
Cn9d2 n9d2 0 8.08151e-13
Rn9d3 n9 n9d3 485.498
Cn9d3 n9d3 0 5.27662e-13
Rn9d4 n9 n9d4 41.1891
Cn9d4 n9d4 0 6.97806e-13
Cn10 n10 0 2.54537e-13
Rn10d0 n10 n10d0 15805.7
Cn10d0 n10d0 0 7.84769e-13
Rn10d1 n10 n10d1 2567.36
Cn10d1 n10d1 0 4.83127e-12
Rn10d2 n10 n10d2 1511.86
Cn10d2 n10d2 0 8.08151e-13
Rn10d3 n10 n10d3 485.498
Cn10d3 n10d3 0 5.27662e-13
Rn10d4 n10 n10d4 41.1891
Cn10d4 n10d4 0 6.97806e-13
Cn11 n11 0 2.54537e-13
Rn11d0 n11 n11d0 15805.7
Cn11d0 n11d0 0 7.84769e-13
Rn11d1 n11 n11d1 2567.36
Cn11d1 n11d1 0 4.83127e-12
Rn11d2 n11 n11d2 1511.86
Cn11d2 n11d2 0 8.08151e-13
Rn11d3 n11 n11d3 485.498
Cn11d3 n11d3 0 5.27662e-13
Rn11d4 n11 n11d4 41.1891
Cn11d4 n11d4 0 6.97806e-13
Cn12 n12 0 2.54537e-13
Rn12d0 n12 n12d0 15805.7
Cn12d0 n12d0 0 7.84769e-13
Rn12d1 n12 n12d1 2567.36
Cn12d1 n12d1 0 4.83127e-12
Rn12d2 n12 n12d2 1511.86
Cn12d2 n12d2 0 8.08151e-13
Rn12d3 n12 n12d3 485.498
Cn12d3 n12d3 0 5.27662e-13
Rn12d4 n12 n12d4 41.1891
Cn12d4 n12d4 0 6.97806e-13
Cn13 n13 0 2.54537e-13
Rn13d0 n13 n13d0 15805.7
Cn13d0 n13d0 0 7.84769e-13
Rn13d1 n13 n13d1 2567.36
Cn13d1 n13d1 0 4.83127e-12
Rn13d2 n13 n13d2 1511.86
Cn13d2 n13d2 0 8.08151e-13
Rn13d3 n13 n13d3 485.498
Cn13d3 n13d3 0 5.27662e-13
Rn13d4 n13 n13d4 41.1891
Cn13d4 n13d4 0 6.97806e-13
Cn14 n14 0 2.54537e-13
Rn14d0 n14 n14d0 15805.7
Cn14d0 n14d0 0 7.84769e-13
Rn14d1 n14 n14d1 2567.36
Cn14d1 n14d1 0 4.83127e-12
Rn14d2 n14 n14d2 1511.86
Cn14d2 n14d2 0 8.08151e-13
Rn14d3 n14 n14d3 485.498
Cn14d3 n14d3 0 5.27662e-13
Rn14d4 n14 n14d4 41.1891
Cn14d4 n14d4 0 6.97806e-13
Cn15 n15 0 2.54537e-13
Rn15d0 n15 n15d0 15805.7
Cn15d0 n15d0 0 7.84769e-13
Rn15d1 n15 n15d1 2567.36
Cn15d1 n15d1 0 4.83127e-12
Rn15d2 n15 n15d2 1511.86
Cn15d2 n15d2 0 8.08151e-13
Rn15d3 n15 n15d3 485.498
Cn15d3 n15d3 0 5.27662e-13
Rn15d4 n15 n15d4 41.1891
Cn15d4 n15d4 0 6.97806e-13
Cn16 nl 0 1.27269e-13
Rn16d0 nl n16d0 31611.4
Cn16d0 n16d0 0 3.92385e-13
Rn16d1 nl n16d1 5134.72
Cn16d1 n16d1 0 2.41564e-12
Rn16d2 nl n16d2 3023.71
Cn16d2 n16d2 0 4.04075e-13
Rn16d3 nl n16d3 970.995
Cn16d3 n16d3 0 2.63831e-13
Rn16d4 nl n16d4 82.3782
Cn16d4 n16d4 0 3.48903e-13
Rn0s0 txn n0s0 0.794353
Ln0s1 n0s0 n0s1 1.55252e-09
Rn0s2 n0s1 n0s2 1.18763
Ln0s2 n0s1 n0s2 3.98513e-09
Rn0s3 n0s2 n0s3 2.94019
Ln0s3 n0s2 n0s3 1.68826e-09
Rn0s4 n0s3 n0s4 13.3814
Ln0s4 n0s3 n0s4 1.37363e-09
Rn0s5 n0s4 n0s5 0.154453
Cn0s5 n0s4 n0s5 1.13382e-07
Rn0s6 n0s5 n1 0.772136
Cn0s6 n0s5 n1 2.26823e-08
Rn1s0 n1 n1s0 0.794353
Ln1s1 n1s0 n1s1 1.55252e-09
Rn1s2 n1s1 n1s2 1.18763
Ln1s2 n1s1 n1s2 3.98513e-09
Rn1s3 n1s2 n1s3 2.94019
Ln1s3 n1s2 n1s3 1.68826e-09
Rn1s4 n1s3 n1s4 13.3814
Ln1s4 n1s3 n1s4 1.37363e-09
Rn1s5 n1s4 n1s5 0.154453
Cn1s5 n1s4 n1s5 1.13382e-07
Rn1s6 n1s5 n2 0.772136
Cn1s6 n1s5 n2 2.26823e-08
Rn2s0 n2 n2s0 0.794353
Ln2s1 n2s0 n2s1 1.55252e-09
Rn2s2 n2s1 n2s2 1.18763
Ln2s2 n2s1 n2s2 3.98513e-09
Rn2s3 n2s2 n2s3 2.94019
Ln2s3 n2s2 n2s3 1.68826e-09
Rn2s4 n2s3 n2s4 13.3814
Ln2s4 n2s3 n2s4 1.37363e-09
Rn2s5 n2s4 n2s5 0.154453
Cn2s5 n2s4 n2s5 1.13382e-07
Rn2s6 n2s5 n3 0.772136
Cn2s6 n2s5 n3 2.26823e-08
Rn3s0 n3 n3s0 0.794353
Ln3s1 n3s0 n3s1 1.55252e-09
Rn3s2 n3s1 n3s2 1.18763
Ln3s2 n3s1 n3s2 3.98513e-09
Rn3s3 n3s2 n3s3 2.94019
Ln3s3 n3s2 n3s3 1.68826e-09
Rn3s4 n3s3 n3s4 13.3814
Ln3s4 n3s3 n3s4 1.37363e-09
Rn3s5 n3s4 n3s5 0.154453
Cn3s5 n3s4 n3s5 1.13382e-07
Rn3s6 n3s5 n4 0.772136
Cn3s6 n3s5 n4 2.26823e-08
Rn4s0 n4 n4s0 0.794353
Ln4s1 n4s0 n4s1 1.55252e-09
Rn4s2 n4s1 n4s2 1.18763
Ln4s2 n4s1 n4s2 3.98513e-09
Rn4s3 n4s2 n4s3 2.94019
Ln4s3 n4s2 n4s3 1.68826e-09
Rn4s4 n4s3 n4s4 13.3814
Ln4s4 n4s3 n4s4 1.37363e-09
Rn4s5 n4s4 n4s5 0.154453
Cn4s5 n4s4 n4s5 1.13382e-07
Rn4s6 n4s5 n5 0.772136
Cn4s6 n4s5 n5 2.26823e-08
Rn5s0 n5 n5s0 0.794353
Ln5s1 n5s0 n5s1 1.55252e-09
Rn5s2 n5s1 n5s2 1.18763
Ln5s2 n5s1 n5s2 3.98513e-09
Rn5s3 n5s2 n5s3 2.94019
Ln5s3 n5s2 n5s3 1.68826e-09
Rn5s4 n5s3 n5s4 13.3814
Ln5s4 n5s3 n5s4 1.37363e-09
Rn5s5 n5s4 n5s5 0.154453
Cn5s5 n5s4 n5s5 1.13382e-07
Rn5s6 n5s5 n6 0.772136
Cn5s6 n5s5 n6 2.26823e-08
Rn6s0 n6 n6s0 0.794353
Ln6s1 n6s0 n6s1 1.55252e-09
Rn6s2 n6s1 n6s2 1.18763
Ln6s2 n6s1 n6s2 3.98513e-09
Rn6s3 n6s2 n6s3 2.94019
Ln6s3 n6s2 n6s3 1.68826e-09
Rn6s4 n6s3 n6s4 13.3814
Ln6s4 n6s3 n6s4 1.37363e-09
Rn6s5 n6s4 n6s5 0.154453
Cn6s5 n6s4 n6s5 1.13382e-07
Rn6s6 n6s5 n7 0.772136
Cn6s6 n6s5 n7 2.26823e-08
Rn7s0 n7 n7s0 0.794353
Ln7s1 n7s0 n7s1 1.55252e-09
Rn7s2 n7s1 n7s2 1.18763
Ln7s2 n7s1 n7s2 3.98513e-09
Rn7s3 n7s2 n7s3 2.94019
Ln7s3 n7s2 n7s3 1.68826e-09
Rn7s4 n7s3 n7s4 13.3814
Ln7s4 n7s3 n7s4 1.37363e-09
Rn7s5 n7s4 n7s5 0.154453
Cn7s5 n7s4 n7s5 1.13382e-07
Rn7s6 n7s5 n8 0.772136
Cn7s6 n7s5 n8 2.26823e-08
Rn8s0 n8 n8s0 0.794353
Ln8s1 n8s0 n8s1 1.55252e-09
Rn8s2 n8s1 n8s2 1.18763
Ln8s2 n8s1 n8s2 3.98513e-09
Rn8s3 n8s2 n8s3 2.94019
Ln8s3 n8s2 n8s3 1.68826e-09
Rn8s4 n8s3 n8s4 13.3814
Ln8s4 n8s3 n8s4 1.37363e-09
Rn8s5 n8s4 n8s5 0.154453
Cn8s5 n8s4 n8s5 1.13382e-07
Rn8s6 n8s5 n9 0.772136
Cn8s6 n8s5 n9 2.26823e-08
Rn9s0 n9 n9s0 0.794353
Ln9s1 n9s0 n9s1 1.55252e-09
Rn9s2 n9s1 n9s2 1.18763
Ln9s2 n9s1 n9s2 3.98513e-09
Rn9s3 n9s2 n9s3 2.94019
Ln9s3 n9s2 n9s3 1.68826e-09
Rn9s4 n9s3 n9s4 13.3814
Ln9s4 n9s3 n9s4 1.37363e-09
Rn9s5 n9s4 n9s5 0.154453
Cn9s5 n9s4 n9s5 1.13382e-07
Rn9s6 n9s5 n10 0.772136
Cn9s6 n9s5 n10 2.26823e-08
Rn10s0 n10 n10s0 0.794353
Ln10s1 n10s0 n10s1 1.55252e-09
Rn10s2 n10s1 n10s2 1.18763
Ln10s2 n10s1 n10s2 3.98513e-09
Rn10s3 n10s2 n10s3 2.94019
Ln10s3 n10s2 n10s3 1.68826e-09
Rn10s4 n10s3 n10s4 13.3814
Ln10s4 n10s3 n10s4 1.37363e-09
Rn10s5 n10s4 n10s5 0.154453
Cn10s5 n10s4 n10s5 1.13382e-07
Rn10s6 n10s5 n11 0.772136
Cn10s6 n10s5 n11 2.26823e-08
Rn11s0 n11 n11s0 0.794353
Ln11s1 n11s0 n11s1 1.55252e-09
Rn11s2 n11s1 n11s2 1.18763
Ln11s2 n11s1 n11s2 3.98513e-09
Rn11s3 n11s2 n11s3 2.94019
Ln11s3 n11s2 n11s3 1.68826e-09
Rn11s4 n11s3 n11s4 13.3814
Ln11s4 n11s3 n11s4 1.37363e-09
Rn11s5 n11s4 n11s5 0.154453
Cn11s5 n11s4 n11s5 1.13382e-07
Rn11s6 n11s5 n12 0.772136
Cn11s6 n11s5 n12 2.26823e-08
Rn12s0 n12 n12s0 0.794353
Ln12s1 n12s0 n12s1 1.55252e-09
Rn12s2 n12s1 n12s2 1.18763
Ln12s2 n12s1 n12s2 3.98513e-09
Rn12s3 n12s2 n12s3 2.94019
Ln12s3 n12s2 n12s3 1.68826e-09
Rn12s4 n12s3 n12s4 13.3814
Ln12s4 n12s3 n12s4 1.37363e-09
Rn12s5 n12s4 n12s5 0.154453
Cn12s5 n12s4 n12s5 1.13382e-07
Rn12s6 n12s5 n13 0.772136
Cn12s6 n12s5 n13 2.26823e-08
Rn13s0 n13 n13s0 0.794353
Ln13s1 n13s0 n13s1 1.55252e-09
Rn13s2 n13s1 n13s2 1.18763
Ln13s2 n13s1 n13s2 3.98513e-09
Rn13s3 n13s2 n13s3 2.94019
Ln13s3 n13s2 n13s3 1.68826e-09
Rn13s4 n13s3 n13s4 13.3814
Ln13s4 n13s3 n13s4 1.37363e-09
Rn13s5 n13s4 n13s5 0.154453
Cn13s5 n13s4 n13s5 1.13382e-07
Rn13s6 n13s5 n14 0.772136
Cn13s6 n13s5 n14 2.26823e-08
Rn14s0 n14 n14s0 0.794353
Ln14s1 n14s0 n14s1 1.55252e-09
Rn14s2 n14s1 n14s2 1.18763
Ln14s2 n14s1 n14s2 3.98513e-09
Rn14s3 n14s2 n14s3 2.94019
Ln14s3 n14s2 n14s3 1.68826e-09
Rn14s4 n14s3 n14s4 13.3814
Ln14s4 n14s3 n14s4 1.37363e-09
Rn14s5 n14s4 n14s5 0.154453
Cn14s5 n14s4 n14s5 1.13382e-07
Rn14s6 n14s5 n15 0.772136
Cn14s6 n14s5 n15 2.26823e-08
Rn15s0 n15 n15s0 0.794353
Ln15s1 n15s0 n15s1 1.55252e-09
Rn15s2 n15s1 n15s2 1.18763
Ln15s2 n15s1 n15s2 3.98513e-09
Rn15s3 n15s2 n15s3 2.94019
Ln15s3 n15s2 n15s3 1.68826e-09
Rn15s4 n15s3 n15s4 13.3814
Ln15s4 n15s3 n15s4 1.37363e-09
Rn15s5 n15s4 n15s5 0.154453
Cn15s5 n15s4 n15s5 1.13382e-07
Rn15s6 n15s5 nl 0.772136
Cn15s6 n15s5 nl 2.26823e-08
Tn nl 0 rxn 0 z0=50 td=1.798652e-08 rel=10

.ends channel
