v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sacpa bias mirror with ballast} -140 -150 0 0 0.5 0.5 {}
T {the pins are kept in port order in the file, which the SPICE
above instantiates by position} -140 -90 0 0 0.2 0.2 {}
T {about 23 kohm, the stage's base
resistance times the area ratio, so
base current does not skew the mirror} -60 180 0 0 0.2 0.2 {}
T {Nx=1 reference, 1/20 of a cell
and 1/15 of half the driver} 240 185 0 0 0.2 0.2 {}
T {about 650 ohm ballast, isolates
the bias nodes and lowers the
cell bias under drive} 600 30 0 0 0.2 0.2 {}
T {about 2 pF decoupling of
the winding's cold end} 615 215 0 0 0.2 0.2 {}
N -100 0 60 0 {}
N 60 0 220 0 {}
N 220 0 460 0 {}
N 60 0 60 30 {}
N 60 90 60 150 {}
N 60 150 180 150 {lab=nb}
N 220 0 220 120 {}
N 220 150 220 260 {}
N 460 0 460 30 {}
N 460 90 460 120 {}
N 460 120 600 120 {}
N 600 120 720 120 {}
N 600 120 600 150 {}
N 600 210 600 260 {}
N -100 260 220 260 {}
N 220 260 600 260 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=REF}
C {opin.sym} 720 120 0 0 {name=p2 lab=VB}
C {iopin.sym} -100 260 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 60 60 0 0 {name=RM
w=0.5e-6
l=45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 200 150 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 460 60 0 0 {name=RB
w=0.5e-6
l=1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 600 180 0 0 {name=CD
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_wire.sym} 120 150 0 0 {name=l1 lab=nb}
