v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sacpa driver} -140 -150 0 0 0.5 0.5 {}
T {the pins are kept in port order in the file, which the SPICE
above instantiates by position} -140 -90 0 0 0.2 0.2 {}
T {rppd ballast, about 1.5 kohm, so the
base network per emitter unit equals
the cells' and the mirror ratio holds
when beta falls} 15 230 0 0 0.2 0.2 {}
T {0.6 pF bypass around the ballast
4.4 ohm at 60 GHz} 440 35 0 0 0.2 0.2 {}
T {about 15 ohm series base loss in rppd,
sized with the cells' for K above 1
at ff_cold} 470 125 0 0 0.2 0.2 {}
T {three Nx=10 instances, 30 emitter units
for about 28 mA class A (0.9 mA per unit)} 470 230 0 0 0.2 0.2 {}
N -100 0 0 0 {}
N 0 0 0 360 {}
N 0 0 100 0 {}
N 100 0 320 0 {}
N 100 0 100 30 {}
N 320 0 320 30 {}
N 320 90 320 120 {lab=m1}
N 320 180 320 210 {}
N 100 90 100 210 {}
N 100 210 320 210 {}
N 320 210 740 210 {lab=b1}
N 780 120 780 180 {}
N 780 120 880 120 {}
N 780 210 780 280 {}
N 780 280 920 280 {}
N 0 360 0 720 {}
N 0 360 100 360 {}
N 100 360 320 360 {}
N 100 360 100 390 {}
N 320 360 320 390 {}
N 320 450 320 480 {lab=m2}
N 320 540 320 570 {}
N 100 450 100 570 {}
N 100 570 320 570 {}
N 320 570 740 570 {lab=b2}
N 780 480 780 540 {}
N 780 480 880 480 {}
N 780 570 780 640 {}
N 780 640 920 640 {}
N 880 120 880 480 {}
N 920 280 920 640 {}
N 0 720 100 720 {}
N 100 720 320 720 {}
N 100 720 100 750 {}
N 320 720 320 750 {}
N 320 810 320 840 {lab=m3}
N 320 900 320 930 {}
N 100 810 100 930 {}
N 100 930 320 930 {}
N 320 930 740 930 {lab=b3}
N 780 840 780 900 {}
N 780 840 880 840 {}
N 780 930 780 1060 {}
N 880 480 880 840 {}
N 920 640 920 1060 {}
N 880 120 960 120 {}
N 960 120 1000 120 {}
N -100 1060 0 1060 {}
N 0 1060 780 1060 {}
N 780 1060 920 1060 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=IN}
C {opin.sym} 1000 120 0 0 {name=p2 lab=OUT}
C {iopin.sym} -100 1060 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=R1
w=0.5e-6
l=2.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 320 60 0 0 {name=C1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 150 0 0 {name=RS1
w=11e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 760 210 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_wire.sym} 320 115 0 0 {name=l1 lab=m1}
C {lab_wire.sym} 680 210 0 0 {name=l2 lab=b1}
C {sg13g2_pr/rppd.sym} 100 420 0 0 {name=R2
w=0.5e-6
l=2.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 320 420 0 0 {name=C2
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 510 0 0 {name=RS2
w=11e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 760 570 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_wire.sym} 320 475 0 0 {name=l3 lab=m2}
C {lab_wire.sym} 680 570 0 0 {name=l4 lab=b2}
C {sg13g2_pr/rppd.sym} 100 780 0 0 {name=R3
w=0.5e-6
l=2.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=C3
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 870 0 0 {name=RS3
w=11e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 760 930 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_wire.sym} 320 835 0 0 {name=l5 lab=m3}
C {lab_wire.sym} 680 930 0 0 {name=l6 lab=b3}
