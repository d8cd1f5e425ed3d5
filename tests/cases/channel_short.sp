* channel
* board trace 0.8122 m, 7.00 dB at 1 GHz with both end caps, 16-section ladder per side, 5.2396 ns in the T lines
* written by model/spice_channel.py (python3 -m model.channel --spice FILE); do not edit
.subckt channel txp txn rxp rxn

* p side
Ctxp txp 0 2e-13
Cp0 txp 0 2.02708e-14
Rp0d0 txp p0d0 97294.7
Cp0d0 p0d0 0 2.97422e-14
Rp0d1 txp p0d1 8597.36
Cp0d1 p0d1 0 3.34886e-13
Rp0d2 txp p0d2 3726.95
Cp0d2 p0d2 0 8.869e-14
Rp0d3 txp p0d3 1117.97
Cp0d3 p0d3 0 5.69588e-14
Rp0d4 txp p0d4 142.691
Cp0d4 p0d4 0 6.81708e-14
Cp1 p1 0 4.05415e-14
Rp1d0 p1 p1d0 48647.3
Cp1d0 p1d0 0 5.94843e-14
Rp1d1 p1 p1d1 4298.68
Cp1d1 p1d1 0 6.69772e-13
Rp1d2 p1 p1d2 1863.47
Cp1d2 p1d2 0 1.7738e-13
Rp1d3 p1 p1d3 558.985
Cp1d3 p1d3 0 1.13918e-13
Rp1d4 p1 p1d4 71.3453
Cp1d4 p1d4 0 1.36342e-13
Cp2 p2 0 4.05415e-14
Rp2d0 p2 p2d0 48647.3
Cp2d0 p2d0 0 5.94843e-14
Rp2d1 p2 p2d1 4298.68
Cp2d1 p2d1 0 6.69772e-13
Rp2d2 p2 p2d2 1863.47
Cp2d2 p2d2 0 1.7738e-13
Rp2d3 p2 p2d3 558.985
Cp2d3 p2d3 0 1.13918e-13
Rp2d4 p2 p2d4 71.3453
Cp2d4 p2d4 0 1.36342e-13
Cp3 p3 0 4.05415e-14
Rp3d0 p3 p3d0 48647.3
Cp3d0 p3d0 0 5.94843e-14
Rp3d1 p3 p3d1 4298.68
Cp3d1 p3d1 0 6.69772e-13
Rp3d2 p3 p3d2 1863.47
Cp3d2 p3d2 0 1.7738e-13
Rp3d3 p3 p3d3 558.985
Cp3d3 p3d3 0 1.13918e-13
Rp3d4 p3 p3d4 71.3453
Cp3d4 p3d4 0 1.36342e-13
Cp4 p4 0 4.05415e-14
Rp4d0 p4 p4d0 48647.3
Cp4d0 p4d0 0 5.94843e-14
Rp4d1 p4 p4d1 4298.68
Cp4d1 p4d1 0 6.69772e-13
Rp4d2 p4 p4d2 1863.47
Cp4d2 p4d2 0 1.7738e-13
Rp4d3 p4 p4d3 558.985
Cp4d3 p4d3 0 1.13918e-13
Rp4d4 p4 p4d4 71.3453
Cp4d4 p4d4 0 1.36342e-13
Cp5 p5 0 4.05415e-14
Rp5d0 p5 p5d0 48647.3
Cp5d0 p5d0 0 5.94843e-14
Rp5d1 p5 p5d1 4298.68
Cp5d1 p5d1 0 6.69772e-13
Rp5d2 p5 p5d2 1863.47
Cp5d2 p5d2 0 1.7738e-13
Rp5d3 p5 p5d3 558.985
Cp5d3 p5d3 0 1.13918e-13
Rp5d4 p5 p5d4 71.3453
Cp5d4 p5d4 0 1.36342e-13
Cp6 p6 0 4.05415e-14
Rp6d0 p6 p6d0 48647.3
Cp6d0 p6d0 0 5.94843e-14
Rp6d1 p6 p6d1 4298.68
Cp6d1 p6d1 0 6.69772e-13
Rp6d2 p6 p6d2 1863.47
Cp6d2 p6d2 0 1.7738e-13
Rp6d3 p6 p6d3 558.985
Cp6d3 p6d3 0 1.13918e-13
Rp6d4 p6 p6d4 71.3453
Cp6d4 p6d4 0 1.36342e-13
Cp7 p7 0 4.05415e-14
Rp7d0 p7 p7d0 48647.3
Cp7d0 p7d0 0 5.94843e-14
Rp7d1 p7 p7d1 4298.68
Cp7d1 p7d1 0 6.69772e-13
Rp7d2 p7 p7d2 1863.47
Cp7d2 p7d2 0 1.7738e-13
Rp7d3 p7 p7d3 558.985
Cp7d3 p7d3 0 1.13918e-13
Rp7d4 p7 p7d4 71.3453
Cp7d4 p7d4 0 1.36342e-13
Cp8 p8 0 4.05415e-14
Rp8d0 p8 p8d0 48647.3
Cp8d0 p8d0 0 5.94843e-14
Rp8d1 p8 p8d1 4298.68
Cp8d1 p8d1 0 6.69772e-13
Rp8d2 p8 p8d2 1863.47
Cp8d2 p8d2 0 1.7738e-13
Rp8d3 p8 p8d3 558.985
Cp8d3 p8d3 0 1.13918e-13
Rp8d4 p8 p8d4 71.3453
Cp8d4 p8d4 0 1.36342e-13
Cp9 p9 0 4.05415e-14
Rp9d0 p9 p9d0 48647.3
Cp9d0 p9d0 0 5.94843e-14
Rp9d1 p9 p9d1 4298.68
Cp9d1 p9d1 0 6.69772e-13
Rp9d2 p9 p9d2 1863.47
Cp9d2 p9d2 0 1.7738e-13
Rp9d3 p9 p9d3 558.985
Cp9d3 p9d3 0 1.13918e-13
Rp9d4 p9 p9d4 71.3453
Cp9d4 p9d4 0 1.36342e-13
Cp10 p10 0 4.05415e-14
Rp10d0 p10 p10d0 48647.3
Cp10d0 p10d0 0 5.94843e-14
Rp10d1 p10 p10d1 4298.68
Cp10d1 p10d1 0 6.69772e-13
Rp10d2 p10 p10d2 1863.47
Cp10d2 p10d2 0 1.7738e-13
Rp10d3 p10 p10d3 558.985
Cp10d3 p10d3 0 1.13918e-13
Rp10d4 p10 p10d4 71.3453
Cp10d4 p10d4 0 1.36342e-13
Cp11 p11 0 4.05415e-14
Rp11d0 p11 p11d0 48647.3
Cp11d0 p11d0 0 5.94843e-14
Rp11d1 p11 p11d1 4298.68
Cp11d1 p11d1 0 6.69772e-13
Rp11d2 p11 p11d2 1863.47
Cp11d2 p11d2 0 1.7738e-13
Rp11d3 p11 p11d3 558.985
Cp11d3 p11d3 0 1.13918e-13
Rp11d4 p11 p11d4 71.3453
Cp11d4 p11d4 0 1.36342e-13
Cp12 p12 0 4.05415e-14
Rp12d0 p12 p12d0 48647.3
Cp12d0 p12d0 0 5.94843e-14
Rp12d1 p12 p12d1 4298.68
Cp12d1 p12d1 0 6.69772e-13
Rp12d2 p12 p12d2 1863.47
Cp12d2 p12d2 0 1.7738e-13
Rp12d3 p12 p12d3 558.985
Cp12d3 p12d3 0 1.13918e-13
Rp12d4 p12 p12d4 71.3453
Cp12d4 p12d4 0 1.36342e-13
Cp13 p13 0 4.05415e-14
Rp13d0 p13 p13d0 48647.3
Cp13d0 p13d0 0 5.94843e-14
Rp13d1 p13 p13d1 4298.68
Cp13d1 p13d1 0 6.69772e-13
Rp13d2 p13 p13d2 1863.47
Cp13d2 p13d2 0 1.7738e-13
Rp13d3 p13 p13d3 558.985
Cp13d3 p13d3 0 1.13918e-13
Rp13d4 p13 p13d4 71.3453
Cp13d4 p13d4 0 1.36342e-13
Cp14 p14 0 4.05415e-14
Rp14d0 p14 p14d0 48647.3
Cp14d0 p14d0 0 5.94843e-14
Rp14d1 p14 p14d1 4298.68
Cp14d1 p14d1 0 6.69772e-13
Rp14d2 p14 p14d2 1863.47
Cp14d2 p14d2 0 1.7738e-13
Rp14d3 p14 p14d3 558.985
Cp14d3 p14d3 0 1.13918e-13
Rp14d4 p14 p14d4 71.3453
Cp14d4 p14d4 0 1.36342e-13
Cp15 p15 0 4.05415e-14
Rp15d0 p15 p15d0 48647.3
Cp15d0 p15d0 0 5.94843e-14
Rp15d1 p15 p15d1 4298.68
Cp15d1 p15d1 0 6.69772e-13
Rp15d2 p15 p15d2 1863.47
Cp15d2 p15d2 0 1.7738e-13
Rp15d3 p15 p15d3 558.985
Cp15d3 p15d3 0 1.13918e-13
Rp15d4 p15 p15d4 71.3453
Cp15d4 p15d4 0 1.36342e-13
Cp16 pl 0 2.02708e-14
Rp16d0 pl p16d0 97294.7
Cp16d0 p16d0 0 2.97422e-14
Rp16d1 pl p16d1 8597.36
Cp16d1 p16d1 0 3.34886e-13
Rp16d2 pl p16d2 3726.95
Cp16d2 p16d2 0 8.869e-14
Rp16d3 pl p16d3 1117.97
Cp16d3 p16d3 0 5.69588e-14
Rp16d4 pl p16d4 142.691
Cp16d4 p16d4 0 6.81708e-14
Rp0s0 txp p0s0 0.15932
Lp0s1 p0s0 p0s1 2.08979e-11
Rp0s2 p0s1 p0s2 0.225975
Lp0s2 p0s1 p0s2 1.88676e-09
Rp0s3 p0s2 p0s3 0.821034
Lp0s3 p0s2 p0s3 7.27411e-10
Rp0s4 p0s3 p0s4 2.33698
Lp0s4 p0s3 p0s4 3.40252e-10
Rp0s5 p0s4 p0s5 9.89867
Lp0s5 p0s4 p0s5 2.71941e-10
Rp0s6 p0s5 p0s6 142.914
Lp0s6 p0s5 p0s6 3.02227e-10
Rp0s7 p0s6 p0s7 0.00101944
Cp0s7 p0s6 p0s7 0.00146649
Rp0s8 p0s7 p1 0.341523
Cp0s8 p0s7 p1 1.41998e-08
Rp1s0 p1 p1s0 0.15932
Lp1s1 p1s0 p1s1 2.08979e-11
Rp1s2 p1s1 p1s2 0.225975
Lp1s2 p1s1 p1s2 1.88676e-09
Rp1s3 p1s2 p1s3 0.821034
Lp1s3 p1s2 p1s3 7.27411e-10
Rp1s4 p1s3 p1s4 2.33698
Lp1s4 p1s3 p1s4 3.40252e-10
Rp1s5 p1s4 p1s5 9.89867
Lp1s5 p1s4 p1s5 2.71941e-10
Rp1s6 p1s5 p1s6 142.914
Lp1s6 p1s5 p1s6 3.02227e-10
Rp1s7 p1s6 p1s7 0.00101944
Cp1s7 p1s6 p1s7 0.00146649
Rp1s8 p1s7 p2 0.341523
Cp1s8 p1s7 p2 1.41998e-08
Rp2s0 p2 p2s0 0.15932
Lp2s1 p2s0 p2s1 2.08979e-11
Rp2s2 p2s1 p2s2 0.225975
Lp2s2 p2s1 p2s2 1.88676e-09
Rp2s3 p2s2 p2s3 0.821034
Lp2s3 p2s2 p2s3 7.27411e-10
Rp2s4 p2s3 p2s4 2.33698
Lp2s4 p2s3 p2s4 3.40252e-10
Rp2s5 p2s4 p2s5 9.89867
Lp2s5 p2s4 p2s5 2.71941e-10
Rp2s6 p2s5 p2s6 142.914
Lp2s6 p2s5 p2s6 3.02227e-10
Rp2s7 p2s6 p2s7 0.00101944
Cp2s7 p2s6 p2s7 0.00146649
Rp2s8 p2s7 p3 0.341523
Cp2s8 p2s7 p3 1.41998e-08
Rp3s0 p3 p3s0 0.15932
Lp3s1 p3s0 p3s1 2.08979e-11
Rp3s2 p3s1 p3s2 0.225975
Lp3s2 p3s1 p3s2 1.88676e-09
Rp3s3 p3s2 p3s3 0.821034
Lp3s3 p3s2 p3s3 7.27411e-10
Rp3s4 p3s3 p3s4 2.33698
Lp3s4 p3s3 p3s4 3.40252e-10
Rp3s5 p3s4 p3s5 9.89867
Lp3s5 p3s4 p3s5 2.71941e-10
Rp3s6 p3s5 p3s6 142.914
Lp3s6 p3s5 p3s6 3.02227e-10
Rp3s7 p3s6 p3s7 0.00101944
Cp3s7 p3s6 p3s7 0.00146649
Rp3s8 p3s7 p4 0.341523
Cp3s8 p3s7 p4 1.41998e-08
Rp4s0 p4 p4s0 0.15932
Lp4s1 p4s0 p4s1 2.08979e-11
Rp4s2 p4s1 p4s2 0.225975
Lp4s2 p4s1 p4s2 1.88676e-09
Rp4s3 p4s2 p4s3 0.821034
Lp4s3 p4s2 p4s3 7.27411e-10
Rp4s4 p4s3 p4s4 2.33698
Lp4s4 p4s3 p4s4 3.40252e-10
Rp4s5 p4s4 p4s5 9.89867
Lp4s5 p4s4 p4s5 2.71941e-10
Rp4s6 p4s5 p4s6 142.914
Lp4s6 p4s5 p4s6 3.02227e-10
Rp4s7 p4s6 p4s7 0.00101944
Cp4s7 p4s6 p4s7 0.00146649
Rp4s8 p4s7 p5 0.341523
Cp4s8 p4s7 p5 1.41998e-08
Rp5s0 p5 p5s0 0.15932
Lp5s1 p5s0 p5s1 2.08979e-11
Rp5s2 p5s1 p5s2 0.225975
Lp5s2 p5s1 p5s2 1.88676e-09
Rp5s3 p5s2 p5s3 0.821034
Lp5s3 p5s2 p5s3 7.27411e-10
Rp5s4 p5s3 p5s4 2.33698
Lp5s4 p5s3 p5s4 3.40252e-10
Rp5s5 p5s4 p5s5 9.89867
Lp5s5 p5s4 p5s5 2.71941e-10
Rp5s6 p5s5 p5s6 142.914
Lp5s6 p5s5 p5s6 3.02227e-10
Rp5s7 p5s6 p5s7 0.00101944
Cp5s7 p5s6 p5s7 0.00146649
Rp5s8 p5s7 p6 0.341523
Cp5s8 p5s7 p6 1.41998e-08
Rp6s0 p6 p6s0 0.15932
Lp6s1 p6s0 p6s1 2.08979e-11
Rp6s2 p6s1 p6s2 0.225975
Lp6s2 p6s1 p6s2 1.88676e-09
Rp6s3 p6s2 p6s3 0.821034
Lp6s3 p6s2 p6s3 7.27411e-10
Rp6s4 p6s3 p6s4 2.33698
Lp6s4 p6s3 p6s4 3.40252e-10
Rp6s5 p6s4 p6s5 9.89867
Lp6s5 p6s4 p6s5 2.71941e-10
Rp6s6 p6s5 p6s6 142.914
Lp6s6 p6s5 p6s6 3.02227e-10
Rp6s7 p6s6 p6s7 0.00101944
Cp6s7 p6s6 p6s7 0.00146649
Rp6s8 p6s7 p7 0.341523
Cp6s8 p6s7 p7 1.41998e-08
Rp7s0 p7 p7s0 0.15932
Lp7s1 p7s0 p7s1 2.08979e-11
Rp7s2 p7s1 p7s2 0.225975
Lp7s2 p7s1 p7s2 1.88676e-09
Rp7s3 p7s2 p7s3 0.821034
Lp7s3 p7s2 p7s3 7.27411e-10
Rp7s4 p7s3 p7s4 2.33698
Lp7s4 p7s3 p7s4 3.40252e-10
Rp7s5 p7s4 p7s5 9.89867
Lp7s5 p7s4 p7s5 2.71941e-10
Rp7s6 p7s5 p7s6 142.914
Lp7s6 p7s5 p7s6 3.02227e-10
Rp7s7 p7s6 p7s7 0.00101944
Cp7s7 p7s6 p7s7 0.00146649
Rp7s8 p7s7 p8 0.341523
Cp7s8 p7s7 p8 1.41998e-08
Rp8s0 p8 p8s0 0.15932
Lp8s1 p8s0 p8s1 2.08979e-11
Rp8s2 p8s1 p8s2 0.225975
Lp8s2 p8s1 p8s2 1.88676e-09
Rp8s3 p8s2 p8s3 0.821034
Lp8s3 p8s2 p8s3 7.27411e-10
Rp8s4 p8s3 p8s4 2.33698
Lp8s4 p8s3 p8s4 3.40252e-10
Rp8s5 p8s4 p8s5 9.89867
Lp8s5 p8s4 p8s5 2.71941e-10
Rp8s6 p8s5 p8s6 142.914
Lp8s6 p8s5 p8s6 3.02227e-10
Rp8s7 p8s6 p8s7 0.00101944
Cp8s7 p8s6 p8s7 0.00146649
Rp8s8 p8s7 p9 0.341523
Cp8s8 p8s7 p9 1.41998e-08
Rp9s0 p9 p9s0 0.15932
Lp9s1 p9s0 p9s1 2.08979e-11
Rp9s2 p9s1 p9s2 0.225975
Lp9s2 p9s1 p9s2 1.88676e-09
Rp9s3 p9s2 p9s3 0.821034
Lp9s3 p9s2 p9s3 7.27411e-10
Rp9s4 p9s3 p9s4 2.33698
Lp9s4 p9s3 p9s4 3.40252e-10
Rp9s5 p9s4 p9s5 9.89867
Lp9s5 p9s4 p9s5 2.71941e-10
Rp9s6 p9s5 p9s6 142.914
Lp9s6 p9s5 p9s6 3.02227e-10
Rp9s7 p9s6 p9s7 0.00101944
Cp9s7 p9s6 p9s7 0.00146649
Rp9s8 p9s7 p10 0.341523
Cp9s8 p9s7 p10 1.41998e-08
Rp10s0 p10 p10s0 0.15932
Lp10s1 p10s0 p10s1 2.08979e-11
Rp10s2 p10s1 p10s2 0.225975
Lp10s2 p10s1 p10s2 1.88676e-09
Rp10s3 p10s2 p10s3 0.821034
Lp10s3 p10s2 p10s3 7.27411e-10
Rp10s4 p10s3 p10s4 2.33698
Lp10s4 p10s3 p10s4 3.40252e-10
Rp10s5 p10s4 p10s5 9.89867
Lp10s5 p10s4 p10s5 2.71941e-10
Rp10s6 p10s5 p10s6 142.914
Lp10s6 p10s5 p10s6 3.02227e-10
Rp10s7 p10s6 p10s7 0.00101944
Cp10s7 p10s6 p10s7 0.00146649
Rp10s8 p10s7 p11 0.341523
Cp10s8 p10s7 p11 1.41998e-08
Rp11s0 p11 p11s0 0.15932
Lp11s1 p11s0 p11s1 2.08979e-11
Rp11s2 p11s1 p11s2 0.225975
Lp11s2 p11s1 p11s2 1.88676e-09
Rp11s3 p11s2 p11s3 0.821034
Lp11s3 p11s2 p11s3 7.27411e-10
Rp11s4 p11s3 p11s4 2.33698
Lp11s4 p11s3 p11s4 3.40252e-10
Rp11s5 p11s4 p11s5 9.89867
Lp11s5 p11s4 p11s5 2.71941e-10
Rp11s6 p11s5 p11s6 142.914
Lp11s6 p11s5 p11s6 3.02227e-10
Rp11s7 p11s6 p11s7 0.00101944
Cp11s7 p11s6 p11s7 0.00146649
Rp11s8 p11s7 p12 0.341523
Cp11s8 p11s7 p12 1.41998e-08
Rp12s0 p12 p12s0 0.15932
Lp12s1 p12s0 p12s1 2.08979e-11
Rp12s2 p12s1 p12s2 0.225975
Lp12s2 p12s1 p12s2 1.88676e-09
Rp12s3 p12s2 p12s3 0.821034
Lp12s3 p12s2 p12s3 7.27411e-10
Rp12s4 p12s3 p12s4 2.33698
Lp12s4 p12s3 p12s4 3.40252e-10
Rp12s5 p12s4 p12s5 9.89867
Lp12s5 p12s4 p12s5 2.71941e-10
Rp12s6 p12s5 p12s6 142.914
Lp12s6 p12s5 p12s6 3.02227e-10
Rp12s7 p12s6 p12s7 0.00101944
Cp12s7 p12s6 p12s7 0.00146649
Rp12s8 p12s7 p13 0.341523
Cp12s8 p12s7 p13 1.41998e-08
Rp13s0 p13 p13s0 0.15932
Lp13s1 p13s0 p13s1 2.08979e-11
Rp13s2 p13s1 p13s2 0.225975
Lp13s2 p13s1 p13s2 1.88676e-09
Rp13s3 p13s2 p13s3 0.821034
Lp13s3 p13s2 p13s3 7.27411e-10
Rp13s4 p13s3 p13s4 2.33698
Lp13s4 p13s3 p13s4 3.40252e-10
Rp13s5 p13s4 p13s5 9.89867
Lp13s5 p13s4 p13s5 2.71941e-10
Rp13s6 p13s5 p13s6 142.914
Lp13s6 p13s5 p13s6 3.02227e-10
Rp13s7 p13s6 p13s7 0.00101944
Cp13s7 p13s6 p13s7 0.00146649
Rp13s8 p13s7 p14 0.341523
Cp13s8 p13s7 p14 1.41998e-08
Rp14s0 p14 p14s0 0.15932
Lp14s1 p14s0 p14s1 2.08979e-11
Rp14s2 p14s1 p14s2 0.225975
Lp14s2 p14s1 p14s2 1.88676e-09
Rp14s3 p14s2 p14s3 0.821034
Lp14s3 p14s2 p14s3 7.27411e-10
Rp14s4 p14s3 p14s4 2.33698
Lp14s4 p14s3 p14s4 3.40252e-10
Rp14s5 p14s4 p14s5 9.89867
Lp14s5 p14s4 p14s5 2.71941e-10
Rp14s6 p14s5 p14s6 142.914
Lp14s6 p14s5 p14s6 3.02227e-10
Rp14s7 p14s6 p14s7 0.00101944
Cp14s7 p14s6 p14s7 0.00146649
Rp14s8 p14s7 p15 0.341523
Cp14s8 p14s7 p15 1.41998e-08
Rp15s0 p15 p15s0 0.15932
Lp15s1 p15s0 p15s1 2.08979e-11
Rp15s2 p15s1 p15s2 0.225975
Lp15s2 p15s1 p15s2 1.88676e-09
Rp15s3 p15s2 p15s3 0.821034
Lp15s3 p15s2 p15s3 7.27411e-10
Rp15s4 p15s3 p15s4 2.33698
Lp15s4 p15s3 p15s4 3.40252e-10
Rp15s5 p15s4 p15s5 9.89867
Lp15s5 p15s4 p15s5 2.71941e-10
Rp15s6 p15s5 p15s6 142.914
Lp15s6 p15s5 p15s6 3.02227e-10
Rp15s7 p15s6 p15s7 0.00101944
Cp15s7 p15s6 p15s7 0.00146649
Rp15s8 p15s7 pl 0.341523
Cp15s8 p15s7 pl 1.41998e-08
Tp pl 0 rxp 0 z0=50 td=5.239648e-09 rel=10

* n side
Ctxn txn 0 2e-13
Cn0 txn 0 2.02708e-14
Rn0d0 txn n0d0 97294.7
Cn0d0 n0d0 0 2.97422e-14
Rn0d1 txn n0d1 8597.36
Cn0d1 n0d1 0 3.34886e-13
Rn0d2 txn n0d2 3726.95
Cn0d2 n0d2 0 8.869e-14
Rn0d3 txn n0d3 1117.97
Cn0d3 n0d3 0 5.69588e-14
Rn0d4 txn n0d4 142.691
Cn0d4 n0d4 0 6.81708e-14
Cn1 n1 0 4.05415e-14
Rn1d0 n1 n1d0 48647.3
Cn1d0 n1d0 0 5.94843e-14
Rn1d1 n1 n1d1 4298.68
Cn1d1 n1d1 0 6.69772e-13
Rn1d2 n1 n1d2 1863.47
Cn1d2 n1d2 0 1.7738e-13
Rn1d3 n1 n1d3 558.985
Cn1d3 n1d3 0 1.13918e-13
Rn1d4 n1 n1d4 71.3453
Cn1d4 n1d4 0 1.36342e-13
Cn2 n2 0 4.05415e-14
Rn2d0 n2 n2d0 48647.3
Cn2d0 n2d0 0 5.94843e-14
Rn2d1 n2 n2d1 4298.68
Cn2d1 n2d1 0 6.69772e-13
Rn2d2 n2 n2d2 1863.47
Cn2d2 n2d2 0 1.7738e-13
Rn2d3 n2 n2d3 558.985
Cn2d3 n2d3 0 1.13918e-13
Rn2d4 n2 n2d4 71.3453
Cn2d4 n2d4 0 1.36342e-13
Cn3 n3 0 4.05415e-14
Rn3d0 n3 n3d0 48647.3
Cn3d0 n3d0 0 5.94843e-14
Rn3d1 n3 n3d1 4298.68
Cn3d1 n3d1 0 6.69772e-13
Rn3d2 n3 n3d2 1863.47
Cn3d2 n3d2 0 1.7738e-13
Rn3d3 n3 n3d3 558.985
Cn3d3 n3d3 0 1.13918e-13
Rn3d4 n3 n3d4 71.3453
Cn3d4 n3d4 0 1.36342e-13
Cn4 n4 0 4.05415e-14
Rn4d0 n4 n4d0 48647.3
Cn4d0 n4d0 0 5.94843e-14
Rn4d1 n4 n4d1 4298.68
Cn4d1 n4d1 0 6.69772e-13
Rn4d2 n4 n4d2 1863.47
Cn4d2 n4d2 0 1.7738e-13
Rn4d3 n4 n4d3 558.985
Cn4d3 n4d3 0 1.13918e-13
Rn4d4 n4 n4d4 71.3453
Cn4d4 n4d4 0 1.36342e-13
Cn5 n5 0 4.05415e-14
Rn5d0 n5 n5d0 48647.3
Cn5d0 n5d0 0 5.94843e-14
Rn5d1 n5 n5d1 4298.68
Cn5d1 n5d1 0 6.69772e-13
Rn5d2 n5 n5d2 1863.47
Cn5d2 n5d2 0 1.7738e-13
Rn5d3 n5 n5d3 558.985
Cn5d3 n5d3 0 1.13918e-13
Rn5d4 n5 n5d4 71.3453
Cn5d4 n5d4 0 1.36342e-13
Cn6 n6 0 4.05415e-14
Rn6d0 n6 n6d0 48647.3
Cn6d0 n6d0 0 5.94843e-14
Rn6d1 n6 n6d1 4298.68
Cn6d1 n6d1 0 6.69772e-13
Rn6d2 n6 n6d2 1863.47
Cn6d2 n6d2 0 1.7738e-13
Rn6d3 n6 n6d3 558.985
Cn6d3 n6d3 0 1.13918e-13
Rn6d4 n6 n6d4 71.3453
Cn6d4 n6d4 0 1.36342e-13
Cn7 n7 0 4.05415e-14
Rn7d0 n7 n7d0 48647.3
Cn7d0 n7d0 0 5.94843e-14
Rn7d1 n7 n7d1 4298.68
Cn7d1 n7d1 0 6.69772e-13
Rn7d2 n7 n7d2 1863.47
Cn7d2 n7d2 0 1.7738e-13
Rn7d3 n7 n7d3 558.985
Cn7d3 n7d3 0 1.13918e-13
Rn7d4 n7 n7d4 71.3453
Cn7d4 n7d4 0 1.36342e-13
Cn8 n8 0 4.05415e-14
Rn8d0 n8 n8d0 48647.3
Cn8d0 n8d0 0 5.94843e-14
Rn8d1 n8 n8d1 4298.68
Cn8d1 n8d1 0 6.69772e-13
Rn8d2 n8 n8d2 1863.47
Cn8d2 n8d2 0 1.7738e-13
Rn8d3 n8 n8d3 558.985
Cn8d3 n8d3 0 1.13918e-13
Rn8d4 n8 n8d4 71.3453
Cn8d4 n8d4 0 1.36342e-13
Cn9 n9 0 4.05415e-14
Rn9d0 n9 n9d0 48647.3
Cn9d0 n9d0 0 5.94843e-14
Rn9d1 n9 n9d1 4298.68
Cn9d1 n9d1 0 6.69772e-13
Rn9d2 n9 n9d2 1863.47
Cn9d2 n9d2 0 1.7738e-13
Rn9d3 n9 n9d3 558.985
Cn9d3 n9d3 0 1.13918e-13
Rn9d4 n9 n9d4 71.3453
Cn9d4 n9d4 0 1.36342e-13
Cn10 n10 0 4.05415e-14
Rn10d0 n10 n10d0 48647.3
Cn10d0 n10d0 0 5.94843e-14
Rn10d1 n10 n10d1 4298.68
Cn10d1 n10d1 0 6.69772e-13
Rn10d2 n10 n10d2 1863.47
Cn10d2 n10d2 0 1.7738e-13
Rn10d3 n10 n10d3 558.985
Cn10d3 n10d3 0 1.13918e-13
Rn10d4 n10 n10d4 71.3453
Cn10d4 n10d4 0 1.36342e-13
Cn11 n11 0 4.05415e-14
Rn11d0 n11 n11d0 48647.3
Cn11d0 n11d0 0 5.94843e-14
Rn11d1 n11 n11d1 4298.68
Cn11d1 n11d1 0 6.69772e-13
Rn11d2 n11 n11d2 1863.47
Cn11d2 n11d2 0 1.7738e-13
Rn11d3 n11 n11d3 558.985
Cn11d3 n11d3 0 1.13918e-13
Rn11d4 n11 n11d4 71.3453
Cn11d4 n11d4 0 1.36342e-13
Cn12 n12 0 4.05415e-14
Rn12d0 n12 n12d0 48647.3
Cn12d0 n12d0 0 5.94843e-14
Rn12d1 n12 n12d1 4298.68
Cn12d1 n12d1 0 6.69772e-13
Rn12d2 n12 n12d2 1863.47
Cn12d2 n12d2 0 1.7738e-13
Rn12d3 n12 n12d3 558.985
Cn12d3 n12d3 0 1.13918e-13
Rn12d4 n12 n12d4 71.3453
Cn12d4 n12d4 0 1.36342e-13
Cn13 n13 0 4.05415e-14
Rn13d0 n13 n13d0 48647.3
Cn13d0 n13d0 0 5.94843e-14
Rn13d1 n13 n13d1 4298.68
Cn13d1 n13d1 0 6.69772e-13
Rn13d2 n13 n13d2 1863.47
Cn13d2 n13d2 0 1.7738e-13
Rn13d3 n13 n13d3 558.985
Cn13d3 n13d3 0 1.13918e-13
Rn13d4 n13 n13d4 71.3453
Cn13d4 n13d4 0 1.36342e-13
Cn14 n14 0 4.05415e-14
Rn14d0 n14 n14d0 48647.3
Cn14d0 n14d0 0 5.94843e-14
Rn14d1 n14 n14d1 4298.68
Cn14d1 n14d1 0 6.69772e-13
Rn14d2 n14 n14d2 1863.47
Cn14d2 n14d2 0 1.7738e-13
Rn14d3 n14 n14d3 558.985
Cn14d3 n14d3 0 1.13918e-13
Rn14d4 n14 n14d4 71.3453
Cn14d4 n14d4 0 1.36342e-13
Cn15 n15 0 4.05415e-14
Rn15d0 n15 n15d0 48647.3
Cn15d0 n15d0 0 5.94843e-14
Rn15d1 n15 n15d1 4298.68
Cn15d1 n15d1 0 6.69772e-13
Rn15d2 n15 n15d2 1863.47
Cn15d2 n15d2 0 1.7738e-13
Rn15d3 n15 n15d3 558.985
Cn15d3 n15d3 0 1.13918e-13
Rn15d4 n15 n15d4 71.3453
Cn15d4 n15d4 0 1.36342e-13
Cn16 nl 0 2.02708e-14
Rn16d0 nl n16d0 97294.7
Cn16d0 n16d0 0 2.97422e-14
Rn16d1 nl n16d1 8597.36
Cn16d1 n16d1 0 3.34886e-13
Rn16d2 nl n16d2 3726.95
Cn16d2 n16d2 0 8.869e-14
Rn16d3 nl n16d3 1117.97
Cn16d3 n16d3 0 5.69588e-14
Rn16d4 nl n16d4 142.691
Cn16d4 n16d4 0 6.81708e-14
Rn0s0 txn n0s0 0.15932
Ln0s1 n0s0 n0s1 2.08979e-11
Rn0s2 n0s1 n0s2 0.225975
Ln0s2 n0s1 n0s2 1.88676e-09
Rn0s3 n0s2 n0s3 0.821034
Ln0s3 n0s2 n0s3 7.27411e-10
Rn0s4 n0s3 n0s4 2.33698
Ln0s4 n0s3 n0s4 3.40252e-10
Rn0s5 n0s4 n0s5 9.89867
Ln0s5 n0s4 n0s5 2.71941e-10
Rn0s6 n0s5 n0s6 142.914
Ln0s6 n0s5 n0s6 3.02227e-10
Rn0s7 n0s6 n0s7 0.00101944
Cn0s7 n0s6 n0s7 0.00146649
Rn0s8 n0s7 n1 0.341523
Cn0s8 n0s7 n1 1.41998e-08
Rn1s0 n1 n1s0 0.15932
Ln1s1 n1s0 n1s1 2.08979e-11
Rn1s2 n1s1 n1s2 0.225975
Ln1s2 n1s1 n1s2 1.88676e-09
Rn1s3 n1s2 n1s3 0.821034
Ln1s3 n1s2 n1s3 7.27411e-10
Rn1s4 n1s3 n1s4 2.33698
Ln1s4 n1s3 n1s4 3.40252e-10
Rn1s5 n1s4 n1s5 9.89867
Ln1s5 n1s4 n1s5 2.71941e-10
Rn1s6 n1s5 n1s6 142.914
Ln1s6 n1s5 n1s6 3.02227e-10
Rn1s7 n1s6 n1s7 0.00101944
Cn1s7 n1s6 n1s7 0.00146649
Rn1s8 n1s7 n2 0.341523
Cn1s8 n1s7 n2 1.41998e-08
Rn2s0 n2 n2s0 0.15932
Ln2s1 n2s0 n2s1 2.08979e-11
Rn2s2 n2s1 n2s2 0.225975
Ln2s2 n2s1 n2s2 1.88676e-09
Rn2s3 n2s2 n2s3 0.821034
Ln2s3 n2s2 n2s3 7.27411e-10
Rn2s4 n2s3 n2s4 2.33698
Ln2s4 n2s3 n2s4 3.40252e-10
Rn2s5 n2s4 n2s5 9.89867
Ln2s5 n2s4 n2s5 2.71941e-10
Rn2s6 n2s5 n2s6 142.914
Ln2s6 n2s5 n2s6 3.02227e-10
Rn2s7 n2s6 n2s7 0.00101944
Cn2s7 n2s6 n2s7 0.00146649
Rn2s8 n2s7 n3 0.341523
Cn2s8 n2s7 n3 1.41998e-08
Rn3s0 n3 n3s0 0.15932
Ln3s1 n3s0 n3s1 2.08979e-11
Rn3s2 n3s1 n3s2 0.225975
Ln3s2 n3s1 n3s2 1.88676e-09
Rn3s3 n3s2 n3s3 0.821034
Ln3s3 n3s2 n3s3 7.27411e-10
Rn3s4 n3s3 n3s4 2.33698
Ln3s4 n3s3 n3s4 3.40252e-10
Rn3s5 n3s4 n3s5 9.89867
Ln3s5 n3s4 n3s5 2.71941e-10
Rn3s6 n3s5 n3s6 142.914
Ln3s6 n3s5 n3s6 3.02227e-10
Rn3s7 n3s6 n3s7 0.00101944
Cn3s7 n3s6 n3s7 0.00146649
Rn3s8 n3s7 n4 0.341523
Cn3s8 n3s7 n4 1.41998e-08
Rn4s0 n4 n4s0 0.15932
Ln4s1 n4s0 n4s1 2.08979e-11
Rn4s2 n4s1 n4s2 0.225975
Ln4s2 n4s1 n4s2 1.88676e-09
Rn4s3 n4s2 n4s3 0.821034
Ln4s3 n4s2 n4s3 7.27411e-10
Rn4s4 n4s3 n4s4 2.33698
Ln4s4 n4s3 n4s4 3.40252e-10
Rn4s5 n4s4 n4s5 9.89867
Ln4s5 n4s4 n4s5 2.71941e-10
Rn4s6 n4s5 n4s6 142.914
Ln4s6 n4s5 n4s6 3.02227e-10
Rn4s7 n4s6 n4s7 0.00101944
Cn4s7 n4s6 n4s7 0.00146649
Rn4s8 n4s7 n5 0.341523
Cn4s8 n4s7 n5 1.41998e-08
Rn5s0 n5 n5s0 0.15932
Ln5s1 n5s0 n5s1 2.08979e-11
Rn5s2 n5s1 n5s2 0.225975
Ln5s2 n5s1 n5s2 1.88676e-09
Rn5s3 n5s2 n5s3 0.821034
Ln5s3 n5s2 n5s3 7.27411e-10
Rn5s4 n5s3 n5s4 2.33698
Ln5s4 n5s3 n5s4 3.40252e-10
Rn5s5 n5s4 n5s5 9.89867
Ln5s5 n5s4 n5s5 2.71941e-10
Rn5s6 n5s5 n5s6 142.914
Ln5s6 n5s5 n5s6 3.02227e-10
Rn5s7 n5s6 n5s7 0.00101944
Cn5s7 n5s6 n5s7 0.00146649
Rn5s8 n5s7 n6 0.341523
Cn5s8 n5s7 n6 1.41998e-08
Rn6s0 n6 n6s0 0.15932
Ln6s1 n6s0 n6s1 2.08979e-11
Rn6s2 n6s1 n6s2 0.225975
Ln6s2 n6s1 n6s2 1.88676e-09
Rn6s3 n6s2 n6s3 0.821034
Ln6s3 n6s2 n6s3 7.27411e-10
Rn6s4 n6s3 n6s4 2.33698
Ln6s4 n6s3 n6s4 3.40252e-10
Rn6s5 n6s4 n6s5 9.89867
Ln6s5 n6s4 n6s5 2.71941e-10
Rn6s6 n6s5 n6s6 142.914
Ln6s6 n6s5 n6s6 3.02227e-10
Rn6s7 n6s6 n6s7 0.00101944
Cn6s7 n6s6 n6s7 0.00146649
Rn6s8 n6s7 n7 0.341523
Cn6s8 n6s7 n7 1.41998e-08
Rn7s0 n7 n7s0 0.15932
Ln7s1 n7s0 n7s1 2.08979e-11
Rn7s2 n7s1 n7s2 0.225975
Ln7s2 n7s1 n7s2 1.88676e-09
Rn7s3 n7s2 n7s3 0.821034
Ln7s3 n7s2 n7s3 7.27411e-10
Rn7s4 n7s3 n7s4 2.33698
Ln7s4 n7s3 n7s4 3.40252e-10
Rn7s5 n7s4 n7s5 9.89867
Ln7s5 n7s4 n7s5 2.71941e-10
Rn7s6 n7s5 n7s6 142.914
Ln7s6 n7s5 n7s6 3.02227e-10
Rn7s7 n7s6 n7s7 0.00101944
Cn7s7 n7s6 n7s7 0.00146649
Rn7s8 n7s7 n8 0.341523
Cn7s8 n7s7 n8 1.41998e-08
Rn8s0 n8 n8s0 0.15932
Ln8s1 n8s0 n8s1 2.08979e-11
Rn8s2 n8s1 n8s2 0.225975
Ln8s2 n8s1 n8s2 1.88676e-09
Rn8s3 n8s2 n8s3 0.821034
Ln8s3 n8s2 n8s3 7.27411e-10
Rn8s4 n8s3 n8s4 2.33698
Ln8s4 n8s3 n8s4 3.40252e-10
Rn8s5 n8s4 n8s5 9.89867
Ln8s5 n8s4 n8s5 2.71941e-10
Rn8s6 n8s5 n8s6 142.914
Ln8s6 n8s5 n8s6 3.02227e-10
Rn8s7 n8s6 n8s7 0.00101944
Cn8s7 n8s6 n8s7 0.00146649
Rn8s8 n8s7 n9 0.341523
Cn8s8 n8s7 n9 1.41998e-08
Rn9s0 n9 n9s0 0.15932
Ln9s1 n9s0 n9s1 2.08979e-11
Rn9s2 n9s1 n9s2 0.225975
Ln9s2 n9s1 n9s2 1.88676e-09
Rn9s3 n9s2 n9s3 0.821034
Ln9s3 n9s2 n9s3 7.27411e-10
Rn9s4 n9s3 n9s4 2.33698
Ln9s4 n9s3 n9s4 3.40252e-10
Rn9s5 n9s4 n9s5 9.89867
Ln9s5 n9s4 n9s5 2.71941e-10
Rn9s6 n9s5 n9s6 142.914
Ln9s6 n9s5 n9s6 3.02227e-10
Rn9s7 n9s6 n9s7 0.00101944
Cn9s7 n9s6 n9s7 0.00146649
Rn9s8 n9s7 n10 0.341523
Cn9s8 n9s7 n10 1.41998e-08
Rn10s0 n10 n10s0 0.15932
Ln10s1 n10s0 n10s1 2.08979e-11
Rn10s2 n10s1 n10s2 0.225975
Ln10s2 n10s1 n10s2 1.88676e-09
Rn10s3 n10s2 n10s3 0.821034
Ln10s3 n10s2 n10s3 7.27411e-10
Rn10s4 n10s3 n10s4 2.33698
Ln10s4 n10s3 n10s4 3.40252e-10
Rn10s5 n10s4 n10s5 9.89867
Ln10s5 n10s4 n10s5 2.71941e-10
Rn10s6 n10s5 n10s6 142.914
Ln10s6 n10s5 n10s6 3.02227e-10
Rn10s7 n10s6 n10s7 0.00101944
Cn10s7 n10s6 n10s7 0.00146649
Rn10s8 n10s7 n11 0.341523
Cn10s8 n10s7 n11 1.41998e-08
Rn11s0 n11 n11s0 0.15932
Ln11s1 n11s0 n11s1 2.08979e-11
Rn11s2 n11s1 n11s2 0.225975
Ln11s2 n11s1 n11s2 1.88676e-09
Rn11s3 n11s2 n11s3 0.821034
Ln11s3 n11s2 n11s3 7.27411e-10
Rn11s4 n11s3 n11s4 2.33698
Ln11s4 n11s3 n11s4 3.40252e-10
Rn11s5 n11s4 n11s5 9.89867
Ln11s5 n11s4 n11s5 2.71941e-10
Rn11s6 n11s5 n11s6 142.914
Ln11s6 n11s5 n11s6 3.02227e-10
Rn11s7 n11s6 n11s7 0.00101944
Cn11s7 n11s6 n11s7 0.00146649
Rn11s8 n11s7 n12 0.341523
Cn11s8 n11s7 n12 1.41998e-08
Rn12s0 n12 n12s0 0.15932
Ln12s1 n12s0 n12s1 2.08979e-11
Rn12s2 n12s1 n12s2 0.225975
Ln12s2 n12s1 n12s2 1.88676e-09
Rn12s3 n12s2 n12s3 0.821034
Ln12s3 n12s2 n12s3 7.27411e-10
Rn12s4 n12s3 n12s4 2.33698
Ln12s4 n12s3 n12s4 3.40252e-10
Rn12s5 n12s4 n12s5 9.89867
Ln12s5 n12s4 n12s5 2.71941e-10
Rn12s6 n12s5 n12s6 142.914
Ln12s6 n12s5 n12s6 3.02227e-10
Rn12s7 n12s6 n12s7 0.00101944
Cn12s7 n12s6 n12s7 0.00146649
Rn12s8 n12s7 n13 0.341523
Cn12s8 n12s7 n13 1.41998e-08
Rn13s0 n13 n13s0 0.15932
Ln13s1 n13s0 n13s1 2.08979e-11
Rn13s2 n13s1 n13s2 0.225975
Ln13s2 n13s1 n13s2 1.88676e-09
Rn13s3 n13s2 n13s3 0.821034
Ln13s3 n13s2 n13s3 7.27411e-10
Rn13s4 n13s3 n13s4 2.33698
Ln13s4 n13s3 n13s4 3.40252e-10
Rn13s5 n13s4 n13s5 9.89867
Ln13s5 n13s4 n13s5 2.71941e-10
Rn13s6 n13s5 n13s6 142.914
Ln13s6 n13s5 n13s6 3.02227e-10
Rn13s7 n13s6 n13s7 0.00101944
Cn13s7 n13s6 n13s7 0.00146649
Rn13s8 n13s7 n14 0.341523
Cn13s8 n13s7 n14 1.41998e-08
Rn14s0 n14 n14s0 0.15932
Ln14s1 n14s0 n14s1 2.08979e-11
Rn14s2 n14s1 n14s2 0.225975
Ln14s2 n14s1 n14s2 1.88676e-09
Rn14s3 n14s2 n14s3 0.821034
Ln14s3 n14s2 n14s3 7.27411e-10
Rn14s4 n14s3 n14s4 2.33698
Ln14s4 n14s3 n14s4 3.40252e-10
Rn14s5 n14s4 n14s5 9.89867
Ln14s5 n14s4 n14s5 2.71941e-10
Rn14s6 n14s5 n14s6 142.914
Ln14s6 n14s5 n14s6 3.02227e-10
Rn14s7 n14s6 n14s7 0.00101944
Cn14s7 n14s6 n14s7 0.00146649
Rn14s8 n14s7 n15 0.341523
Cn14s8 n14s7 n15 1.41998e-08
Rn15s0 n15 n15s0 0.15932
Ln15s1 n15s0 n15s1 2.08979e-11
Rn15s2 n15s1 n15s2 0.225975
Ln15s2 n15s1 n15s2 1.88676e-09
Rn15s3 n15s2 n15s3 0.821034
Ln15s3 n15s2 n15s3 7.27411e-10
Rn15s4 n15s3 n15s4 2.33698
Ln15s4 n15s3 n15s4 3.40252e-10
Rn15s5 n15s4 n15s5 9.89867
Ln15s5 n15s4 n15s5 2.71941e-10
Rn15s6 n15s5 n15s6 142.914
Ln15s6 n15s5 n15s6 3.02227e-10
Rn15s7 n15s6 n15s7 0.00101944
Cn15s7 n15s6 n15s7 0.00146649
Rn15s8 n15s7 nl 0.341523
Cn15s8 n15s7 nl 1.41998e-08
Tn nl 0 rxn 0 z0=50 td=5.239648e-09 rel=10

.ends channel
