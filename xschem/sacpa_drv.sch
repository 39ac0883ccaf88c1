v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sacpa driver} -150 -200 0 0 0.5 0.5 {}
T {the pins are in port order, which the SPICE above
instantiates by position} -60 -150 0 0 0.2 0.2 {}
T {rppd ballast, about 1.5 kohm, so the
base network per emitter unit equals
the cells' and the mirror ratio holds
when beta falls} -30 90 0 0 0.2 0.2 {}
T {0.6 pF bypass around the ballast
4.4 ohm at 60 GHz} 220 90 0 0 0.2 0.2 {}
T {about 15 ohm series base loss in rppd,
sized with the cells' for K above 1
at ff_cold} 420 90 0 0 0.2 0.2 {}
T {three Nx=10 instances, 30 emitter units
for about 28 mA class A (0.9 mA per unit)} 620 90 0 0 0.2 0.2 {}
T {rppd ballast, about 1.5 kohm, so the
base network per emitter unit equals
the cells' and the mirror ratio holds
when beta falls} -30 440 0 0 0.2 0.2 {}
T {0.6 pF bypass around the ballast
4.4 ohm at 60 GHz} 220 440 0 0 0.2 0.2 {}
T {about 15 ohm series base loss in rppd,
sized with the cells' for K above 1
at ff_cold} 420 440 0 0 0.2 0.2 {}
T {three Nx=10 instances, 30 emitter units
for about 28 mA class A (0.9 mA per unit)} 620 440 0 0 0.2 0.2 {}
T {rppd ballast, about 1.5 kohm, so the
base network per emitter unit equals
the cells' and the mirror ratio holds
when beta falls} -30 790 0 0 0.2 0.2 {}
T {0.6 pF bypass around the ballast
4.4 ohm at 60 GHz} 220 790 0 0 0.2 0.2 {}
T {about 15 ohm series base loss in rppd,
sized with the cells' for K above 1
at ff_cold} 420 790 0 0 0.2 0.2 {}
T {three Nx=10 instances, 30 emitter units
for about 28 mA class A (0.9 mA per unit)} 620 790 0 0 0.2 0.2 {}
T {estimated wire load} 220 1140 0 0 0.2 0.2 {}
T {estimated wire load} 420 1140 0 0 0.2 0.2 {}
C {ipin.sym} -150 -130 0 0 {name=p1 lab=IN}
C {opin.sym} -150 -100 0 0 {name=p2 lab=OUT}
C {iopin.sym} -150 -70 0 0 {name=p3 lab=VSS}
N 0 -30 0 -60 {}
N 0 30 0 60 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5e-6
l=2.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -60 2 0 {name=l11 lab=IN}
C {lab_pin.sym} 0 60 2 0 {name=l12 lab=b1}
N 250 -30 250 -60 {}
N 250 30 250 60 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 -60 2 0 {name=l13 lab=IN}
C {lab_pin.sym} 250 60 2 0 {name=l14 lab=m1}
N 450 -30 450 -60 {}
N 450 30 450 60 {}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=RS1
w=11e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 450 -60 2 0 {name=l15 lab=m1}
C {lab_pin.sym} 450 60 2 0 {name=l16 lab=b1}
N 670 -30 670 -60 {}
N 630 0 590 0 {}
N 670 30 670 60 {}
N 670 0 710 0 {}
C {sg13g2_pr/npn13G2.sym} 650 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 670 -60 2 0 {name=l17 lab=OUT}
C {lab_pin.sym} 590 0 0 0 {name=l18 lab=b1}
C {lab_pin.sym} 670 60 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 710 0 2 0 {name=l20 lab=VSS}
N 0 320 0 290 {}
N 0 380 0 410 {}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=R2
w=0.5e-6
l=2.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 290 2 0 {name=l21 lab=IN}
C {lab_pin.sym} 0 410 2 0 {name=l22 lab=b2}
N 250 320 250 290 {}
N 250 380 250 410 {}
C {sg13g2_pr/cap_cmim.sym} 250 350 0 0 {name=C2
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 290 2 0 {name=l23 lab=IN}
C {lab_pin.sym} 250 410 2 0 {name=l24 lab=m2}
N 450 320 450 290 {}
N 450 380 450 410 {}
C {sg13g2_pr/rppd.sym} 450 350 0 0 {name=RS2
w=11e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 450 290 2 0 {name=l25 lab=m2}
C {lab_pin.sym} 450 410 2 0 {name=l26 lab=b2}
N 670 320 670 290 {}
N 630 350 590 350 {}
N 670 380 670 410 {}
N 670 350 710 350 {}
C {sg13g2_pr/npn13G2.sym} 650 350 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 670 290 2 0 {name=l27 lab=OUT}
C {lab_pin.sym} 590 350 0 0 {name=l28 lab=b2}
C {lab_pin.sym} 670 410 2 0 {name=l29 lab=VSS}
C {lab_pin.sym} 710 350 2 0 {name=l30 lab=VSS}
N 0 670 0 640 {}
N 0 730 0 760 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R3
w=0.5e-6
l=2.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 640 2 0 {name=l31 lab=IN}
C {lab_pin.sym} 0 760 2 0 {name=l32 lab=b3}
N 250 670 250 640 {}
N 250 730 250 760 {}
C {sg13g2_pr/cap_cmim.sym} 250 700 0 0 {name=C3
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 640 2 0 {name=l33 lab=IN}
C {lab_pin.sym} 250 760 2 0 {name=l34 lab=m3}
N 450 670 450 640 {}
N 450 730 450 760 {}
C {sg13g2_pr/rppd.sym} 450 700 0 0 {name=RS3
w=11e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 450 640 2 0 {name=l35 lab=m3}
C {lab_pin.sym} 450 760 2 0 {name=l36 lab=b3}
N 670 670 670 640 {}
N 630 700 590 700 {}
N 670 730 670 760 {}
N 670 700 710 700 {}
C {sg13g2_pr/npn13G2.sym} 650 700 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 670 640 2 0 {name=l37 lab=OUT}
C {lab_pin.sym} 590 700 0 0 {name=l38 lab=b3}
C {lab_pin.sym} 670 760 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 710 700 2 0 {name=l40 lab=VSS}
N 250 1020 250 990 {}
N 250 1080 250 1110 {}
C {sg13g2_pr/cap_cpara.sym} 250 1050 0 0 {name=W1
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 250 990 2 0 {name=l41 lab=OUT}
C {lab_pin.sym} 250 1110 2 0 {name=l42 lab=VSS}
N 450 1020 450 990 {}
N 450 1080 450 1110 {}
C {sg13g2_pr/cap_cpara.sym} 450 1050 0 0 {name=W2
model=cparasitic
C=8f
spiceprefix=X
}
C {lab_pin.sym} 450 990 2 0 {name=l43 lab=IN}
C {lab_pin.sym} 450 1110 2 0 {name=l44 lab=VSS}
