v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sacpa bias mirror with ballast} -150 -250 0 0 0.5 0.5 {}
T {the pins are in port order, which the SPICE above
instantiates by position} -60 -150 0 0 0.2 0.2 {}
T {about 23 kohm, the stage's base
resistance times the area ratio, so
base current does not skew the mirror} -30 90 0 0 0.2 0.2 {}
T {Nx=1 reference, 1/20 of a cell
and 1/15 of half the driver} 220 90 0 0 0.2 0.2 {}
T {about 650 ohm ballast, isolates
the bias nodes and lowers the
cell bias under drive} 470 90 0 0 0.2 0.2 {}
T {about 2 pF decoupling of
the winding's cold end} 720 90 0 0 0.2 0.2 {}
C {iopin.sym} -150 -130 0 0 {name=p1 lab=REF}
C {opin.sym} -150 -100 0 0 {name=p2 lab=VB}
C {iopin.sym} -150 -70 0 0 {name=p3 lab=VSS}
N 0 -30 0 -60 {}
N 0 30 0 60 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RM
w=0.5e-6
l=45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -60 2 0 {name=l1 lab=REF}
C {lab_pin.sym} 0 60 2 0 {name=l2 lab=nb}
N 270 -30 270 -60 {}
N 230 0 190 0 {}
N 270 30 270 60 {}
N 270 0 310 0 {}
C {sg13g2_pr/npn13G2.sym} 250 0 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 270 -60 2 0 {name=l3 lab=REF}
C {lab_pin.sym} 190 0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 270 60 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 310 0 2 0 {name=l6 lab=VSS}
N 500 -30 500 -60 {}
N 500 30 500 60 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RB
w=0.5e-6
l=1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -60 2 0 {name=l7 lab=REF}
C {lab_pin.sym} 500 60 2 0 {name=l8 lab=VB}
N 750 -30 750 -60 {}
N 750 30 750 60 {}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=CD
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 750 -60 2 0 {name=l9 lab=VB}
C {lab_pin.sym} 750 60 2 0 {name=l10 lab=VSS}
