v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sacpa enable} -100 -150 0 0 0.5 0.5 {}
T {the pins are kept in port order in the file, which the SPICE
above instantiates by position} -100 -90 0 0 0.2 0.2 {}
T {input inverter. MP1: 16 um, one
finger; ENB carries about 90 um of
gate, and with 2 um it rose in over
1 ns at 1.08 V, so the clamps missed
a 0.4 ns off time. MN1: 2 um, one
finger; at 1 um ENB fell in 0.6 ns
on EN rising and the pulse came late} -115 262 0 0 0.2 0.2 {}
T {MP2 and MN2, 2 and 1 um, one
finger each: this inverter
drives the timer alone} 400 98 0 0 0.2 0.2 {}
T {RC of about 0.8 ns sets
the fast-charge pulse} 380 70 0 0 0.2 0.2 {}
T {resets the timer as fast as the clamps
empty the bias nodes, so a short off
time still gives a full pulse; 2 um in
one finger empties the 150 fF of CT} 590 150 0 0 0.2 0.2 {}
T {fast-charge pulse into the reference
line, where the reference transistors
clamp it at one Vbe; 20 um each for
the pulse current, one finger each
since they switch only at the rise} 590 58 0 0 0.2 0.2 {}
T {shunts the bench reference
in power-down; 10 um in one
finger sinks its 6.1 mA at 85 C} 920 300 0 0 0.2 0.2 {}
T {clamps the driver bias in power-down,
20 um in one finger: a slow clamp leaves
the driven driver in class C with its
feed drop gone, and its collector
reached 1.72 V at ff_cold} 240 720 0 0 0.2 0.2 {}
T {clamps the bias node in power-down,
8 um in one finger: at 4 um the 2 pF
of each node did not empty within a
0.4 ns off time at ss_hot and 1.08 V} 500 720 0 0 0.2 0.2 {}
N -60 160 80 160 {}
N 80 100 80 160 {}
N 80 160 80 220 {}
N 120 130 120 160 {}
N 120 160 120 190 {}
N 120 160 180 160 {lab=ENB}
N 180 160 260 160 {}
N 260 100 260 160 {}
N 260 160 260 220 {}
N 300 130 300 160 {}
N 300 160 300 190 {}
N 120 0 120 100 {}
N 300 0 300 100 {}
N 120 220 120 380 {}
N 300 220 300 380 {}
N 300 160 440 160 {lab=ENI}
N 440 220 440 230 {}
N 440 230 440 250 {}
N 440 310 440 380 {}
N 440 230 620 230 {lab=END}
N 620 230 620 250 {}
N 620 280 620 380 {}
N 620 230 800 230 {}
N 840 0 840 100 {}
N 840 130 840 200 {lab=chg}
N 840 230 850 230 {}
N 850 180 850 230 {}
N 850 180 940 180 {}
N 940 0 940 180 {}
N 840 260 840 270 {}
N 840 270 840 290 {}
N 840 270 1000 270 {}
N 840 320 840 380 {}
N 180 40 180 160 {}
N 180 40 580 40 {}
N 580 40 780 40 {}
N 580 40 580 280 {}
N 780 40 780 100 {}
N 780 100 780 320 {}
N 780 100 800 100 {}
N 780 320 800 320 {}
N 280 420 280 570 {}
N 280 420 1000 420 {}
N 280 600 280 700 {}
N 240 600 240 660 {}
N 400 450 400 570 {}
N 400 450 1000 450 {}
N 400 600 400 700 {}
N 360 600 360 660 {}
N 520 480 520 570 {}
N 520 480 1000 480 {}
N 520 600 520 700 {}
N 480 600 480 660 {}
N 640 510 640 570 {}
N 640 510 1000 510 {}
N 640 600 640 700 {}
N 600 600 600 660 {}
N 760 540 760 570 {}
N 760 540 1000 540 {}
N 760 600 760 700 {}
N 720 600 720 660 {}
N 180 160 180 660 {}
N 180 660 240 660 {}
N 240 660 360 660 {}
N 360 660 480 660 {}
N 480 660 600 660 {}
N 600 660 720 660 {}
N -60 0 120 0 {}
N 120 0 300 0 {}
N 300 0 840 0 {}
N 840 0 940 0 {}
N 20 380 120 380 {}
N 120 380 300 380 {}
N 300 380 440 380 {}
N 440 380 620 380 {}
N 620 380 840 380 {}
N 20 380 20 700 {}
N -60 700 20 700 {}
N 20 700 280 700 {}
N 280 700 400 700 {}
N 400 700 520 700 {}
N 520 700 640 700 {}
N 640 700 760 700 {}
C {ipin.sym} -60 160 0 0 {name=p1 lab=EN}
C {iopin.sym} 1000 270 0 0 {name=p2 lab=IREF}
C {iopin.sym} 1000 420 0 0 {name=p3 lab=VBD}
C {iopin.sym} 1000 450 0 0 {name=p4 lab=VB1}
C {iopin.sym} 1000 480 0 0 {name=p5 lab=VB2}
C {iopin.sym} 1000 510 0 0 {name=p6 lab=VB3}
C {iopin.sym} 1000 540 0 0 {name=p7 lab=VB4}
C {iopin.sym} -60 0 0 1 {name=p8 lab=VDD12}
C {iopin.sym} -60 700 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MP1
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 100 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 220 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 150 160 0 0 {name=l1 lab=ENB}
C {sg13g2_pr/rppd.sym} 440 190 0 0 {name=RT
w=0.5e-6
l=10e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 440 280 0 0 {name=CT
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=MT
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 370 160 0 0 {name=l2 lab=ENI}
C {lab_wire.sym} 530 230 0 0 {name=l3 lab=END}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 100 0 0 {name=MPA
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 230 0 0 {name=MPB
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 320 0 0 {name=MS
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 840 165 0 0 {name=l4 lab=chg}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MC0
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 600 0 0 {name=MC1
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MC2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MC3
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 600 0 0 {name=MC4
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 480 40 0 0 {name=l5 lab=ENB}
C {lab_wire.sym} 220 660 0 0 {name=l6 lab=ENB}
C {sg13g2_pr/rppd.sym} 1100 190 0 0 {name=RD
w=0.5e-6
l=20e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1100 220 1100 250 {}
C {lab_pin.sym} 1100 160 0 0 {name=l8 lab=END}
C {lab_pin.sym} 1100 235 0 0 {name=l9 lab=EDD}
C {sg13g2_pr/cap_cmim.sym} 1100 280 0 0 {name=CD
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 310 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 280 0 0 {name=MTD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 250 0 0 {name=l11 lab=EDD}
C {lab_pin.sym} 1220 280 0 0 {name=l12 lab=ENB}
N 1260 280 1260 310 {}
C {lab_pin.sym} 1260 310 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 70 1420 100 {}
C {lab_pin.sym} 1420 70 0 0 {name=l14 lab=VDD12}
N 1420 130 1420 190 {}
C {lab_pin.sym} 1420 160 0 0 {name=l15 lab=EDB}
N 1420 220 1420 250 {}
C {lab_pin.sym} 1420 250 0 0 {name=l16 lab=VSS}
N 1380 100 1380 220 {}
C {lab_pin.sym} 1380 160 0 0 {name=l17 lab=EDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MC0D
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 570 0 0 {name=l7 lab=VBD}
C {lab_pin.sym} 1220 600 0 0 {name=l18 lab=EDB}
N 1260 600 1260 630 {}
C {lab_pin.sym} 1260 630 0 0 {name=l19 lab=VSS}
T {second, slower RC holds the driver bias
clamped about 2 ns after the cells are
released, so the cells are biased before
the drive arrives; MC0 alone clamps it
again at power-down, as fast as before.
MTD (2 um), MP4 (2 um) and MN4 (1 um) are
one finger each and keep the delay; MC0D
is MC0's size, 20 um in one finger} 1080 340 0 0 0.2 0.2 {}
