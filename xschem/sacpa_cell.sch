v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sacpa power cell} -140 -150 0 0 0.5 0.5 {}
T {the pins are kept in port order in the file, which the SPICE
above instantiates by position} -140 -90 0 0 0.2 0.2 {}
T {rppd ballast, about 1.2 kohm
per instance for DC current sharing} 115 110 0 0 0.2 0.2 {}
T {0.6 pF bypass around the ballast
4.4 ohm at 60 GHz} 440 35 0 0 0.2 0.2 {}
T {about 10 ohm series base loss in rppd,
whose flat TC damps ff_cold without
costing ss_hot, as rsil did} 470 125 0 0 0.2 0.2 {}
T {two Nx=10 instances for 20 emitter units
the model holds for Nx 1 to 10 only
every instance draws its own mismatch} 470 230 0 0 0.2 0.2 {}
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
N 780 570 780 700 {}
N 880 120 880 480 {}
N 920 280 920 700 {}
N 880 120 940 120 {}
N -100 700 780 700 {}
N 780 700 920 700 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=B}
C {opin.sym} 940 120 0 0 {name=p2 lab=C}
C {iopin.sym} -100 700 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=R1
w=0.5e-6
l=2e-6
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
w=20e-6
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
l=2e-6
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
w=20e-6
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
