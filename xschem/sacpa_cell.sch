v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sacpa power cell} -150 -200 0 0 0.5 0.5 {}
T {the pins are in port order, which the SPICE above
instantiates by position} -60 -150 0 0 0.2 0.2 {}
T {two Nx=10 instances for 20 emitter units
the model holds for Nx 1 to 10 only
every instance draws its own mismatch} 620 100 0 0 0.2 0.2 {}
T {rppd ballast, about 1.2 kohm
per instance for DC current sharing} -30 100 0 0 0.2 0.2 {}
T {0.6 pF bypass around the ballast
4.4 ohm at 60 GHz} 220 100 0 0 0.2 0.2 {}
T {about 10 ohm series base loss in rppd,
whose flat TC damps ff_cold without
costing ss_hot, as rsil did} 420 100 0 0 0.2 0.2 {}
T {two Nx=10 instances for 20 emitter units
the model holds for Nx 1 to 10 only
every instance draws its own mismatch} 620 500 0 0 0.2 0.2 {}
T {rppd ballast, about 1.2 kohm
per instance for DC current sharing} -30 500 0 0 0.2 0.2 {}
T {0.6 pF bypass around the ballast
4.4 ohm at 60 GHz} 220 500 0 0 0.2 0.2 {}
T {about 10 ohm series base loss in rppd,
whose flat TC damps ff_cold without
costing ss_hot, as rsil did} 420 500 0 0 0.2 0.2 {}
C {ipin.sym} -150 -130 0 0 {name=p1 lab=B}
C {opin.sym} -150 -100 0 0 {name=p2 lab=C}
C {iopin.sym} -150 -70 0 0 {name=p3 lab=VSS}
N 0 -30 0 -60 {}
N 0 30 0 60 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5e-6
l=2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -60 2 0 {name=l1 lab=B}
C {lab_pin.sym} 0 60 2 0 {name=l2 lab=b1}
N 250 -30 250 -60 {}
N 250 30 250 60 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 -60 2 0 {name=l3 lab=B}
C {lab_pin.sym} 250 60 2 0 {name=l4 lab=m1}
N 450 -30 450 -60 {}
N 450 30 450 60 {}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=RS1
w=20e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 450 -60 2 0 {name=l5 lab=m1}
C {lab_pin.sym} 450 60 2 0 {name=l6 lab=b1}
N 670 -30 670 -60 {}
N 630 0 590 0 {}
N 670 30 670 60 {}
N 670 0 710 0 {}
C {sg13g2_pr/npn13G2.sym} 650 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 670 -60 2 0 {name=l7 lab=C}
C {lab_pin.sym} 590 0 0 0 {name=l8 lab=b1}
C {lab_pin.sym} 670 60 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 710 0 2 0 {name=l10 lab=VSS}
N 0 370 0 340 {}
N 0 430 0 460 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R2
w=0.5e-6
l=2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 340 2 0 {name=l11 lab=B}
C {lab_pin.sym} 0 460 2 0 {name=l12 lab=b2}
N 250 370 250 340 {}
N 250 430 250 460 {}
C {sg13g2_pr/cap_cmim.sym} 250 400 0 0 {name=C2
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 340 2 0 {name=l13 lab=B}
C {lab_pin.sym} 250 460 2 0 {name=l14 lab=m2}
N 450 370 450 340 {}
N 450 430 450 460 {}
C {sg13g2_pr/rppd.sym} 450 400 0 0 {name=RS2
w=20e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 450 340 2 0 {name=l15 lab=m2}
C {lab_pin.sym} 450 460 2 0 {name=l16 lab=b2}
N 670 370 670 340 {}
N 630 400 590 400 {}
N 670 430 670 460 {}
N 670 400 710 400 {}
C {sg13g2_pr/npn13G2.sym} 650 400 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 670 340 2 0 {name=l17 lab=C}
C {lab_pin.sym} 590 400 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 670 460 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 710 400 2 0 {name=l20 lab=VSS}
