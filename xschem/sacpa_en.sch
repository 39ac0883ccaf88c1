v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sacpa enable} -150 -250 0 0 0.5 0.5 {}
T {the pins are in port order, which the SPICE above
instantiates by position} -60 -150 0 0 0.2 0.2 {}
T {input buffer from VDD12} -60 90 0 0 0.2 0.2 {}
T {input buffer from VDD12} 240 90 0 0 0.2 0.2 {}
T {input buffer from VDD12} 540 90 0 0 0.2 0.2 {}
T {input buffer from VDD12} 840 90 0 0 0.2 0.2 {}
T {RC of about 0.8 ns sets
the fast-charge pulse} -30 390 0 0 0.2 0.2 {}
T {RC of about 0.8 ns sets
the fast-charge pulse} 270 390 0 0 0.2 0.2 {}
T {resets the timer as fast as the clamps
empty the bias nodes, so a short off
time still gives a full pulse} 540 390 0 0 0.2 0.2 {}
T {fast-charge pulse into the reference
line, where the reference transistors
clamp it at one Vbe} -60 690 0 0 0.2 0.2 {}
T {fast-charge pulse into the reference
line, where the reference transistors
clamp it at one Vbe} 240 690 0 0 0.2 0.2 {}
T {shunts the bench reference
in power-down} 540 690 0 0 0.2 0.2 {}
T {clamps the driver bias in power-down,
five times the cells' clamp: a slow clamp
leaves the driven driver in class C with
its feed drop gone, and its collector
reached 1.72 V at ff_cold} -60 990 0 0 0.2 0.2 {}
T {clamps the bias node
in power-down} 240 990 0 0 0.2 0.2 {}
T {clamps the bias node
in power-down} 540 990 0 0 0.2 0.2 {}
T {clamps the bias node
in power-down} 840 990 0 0 0.2 0.2 {}
T {clamps the bias node
in power-down} 1140 990 0 0 0.2 0.2 {}
C {ipin.sym} -150 -130 0 0 {name=p1 lab=EN}
C {iopin.sym} -150 -100 0 0 {name=p2 lab=IREF}
C {iopin.sym} -150 -70 0 0 {name=p3 lab=VBD}
C {iopin.sym} -150 -40 0 0 {name=p4 lab=VB1}
C {iopin.sym} -150 -10 0 0 {name=p5 lab=VB2}
C {iopin.sym} -150 20 0 0 {name=p6 lab=VB3}
C {iopin.sym} -150 50 0 0 {name=p7 lab=VB4}
C {iopin.sym} -150 80 0 0 {name=p8 lab=VDD12}
C {iopin.sym} -150 110 0 0 {name=p9 lab=VSS}
N 20 -30 20 -60 {}
N -20 0 -60 0 {}
N 20 30 20 60 {}
N 20 0 80 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 2 0 {name=l1 lab=VDD12}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 60 2 0 {name=l3 lab=ENB}
C {lab_pin.sym} 80 0 2 0 {name=l4 lab=VDD12}
N 320 -30 320 -60 {}
N 280 0 240 0 {}
N 320 30 320 60 {}
N 320 0 380 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -60 2 0 {name=l5 lab=ENB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 60 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 2 0 {name=l8 lab=VSS}
N 620 -30 620 -60 {}
N 580 0 540 0 {}
N 620 30 620 60 {}
N 620 0 680 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -60 2 0 {name=l9 lab=VDD12}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 620 60 2 0 {name=l11 lab=ENI}
C {lab_pin.sym} 680 0 2 0 {name=l12 lab=VDD12}
N 920 -30 920 -60 {}
N 880 0 840 0 {}
N 920 30 920 60 {}
N 920 0 980 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -60 2 0 {name=l13 lab=ENI}
C {lab_pin.sym} 840 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 920 60 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 2 0 {name=l16 lab=VSS}
N 0 270 0 240 {}
N 0 330 0 360 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RT
w=0.5e-6
l=10e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 240 2 0 {name=l17 lab=ENI}
C {lab_pin.sym} 0 360 2 0 {name=l18 lab=END}
N 300 270 300 240 {}
N 300 330 300 360 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CT
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 240 2 0 {name=l19 lab=END}
C {lab_pin.sym} 300 360 2 0 {name=l20 lab=VSS}
N 620 270 620 240 {}
N 580 300 540 300 {}
N 620 330 620 360 {}
N 620 300 680 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MT
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 240 2 0 {name=l21 lab=END}
C {lab_pin.sym} 540 300 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 620 360 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 680 300 2 0 {name=l24 lab=VSS}
N 20 570 20 540 {}
N -20 600 -60 600 {}
N 20 630 20 660 {}
N 20 600 80 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 540 2 0 {name=l25 lab=VDD12}
C {lab_pin.sym} -60 600 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 20 660 2 0 {name=l27 lab=chg}
C {lab_pin.sym} 80 600 2 0 {name=l28 lab=VDD12}
N 320 570 320 540 {}
N 280 600 240 600 {}
N 320 630 320 660 {}
N 320 600 380 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPB
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 540 2 0 {name=l29 lab=chg}
C {lab_pin.sym} 240 600 0 0 {name=l30 lab=END}
C {lab_pin.sym} 320 660 2 0 {name=l31 lab=IREF}
C {lab_pin.sym} 380 600 2 0 {name=l32 lab=VDD12}
N 620 570 620 540 {}
N 580 600 540 600 {}
N 620 630 620 660 {}
N 620 600 680 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 540 2 0 {name=l33 lab=IREF}
C {lab_pin.sym} 540 600 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 620 660 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 680 600 2 0 {name=l36 lab=VSS}
N 20 870 20 840 {}
N -20 900 -60 900 {}
N 20 930 20 960 {}
N 20 900 80 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MC0
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 840 2 0 {name=l37 lab=VBD}
C {lab_pin.sym} -60 900 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 20 960 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 80 900 2 0 {name=l40 lab=VSS}
N 320 870 320 840 {}
N 280 900 240 900 {}
N 320 930 320 960 {}
N 320 900 380 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MC1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 840 2 0 {name=l41 lab=VB1}
C {lab_pin.sym} 240 900 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 320 960 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 380 900 2 0 {name=l44 lab=VSS}
N 620 870 620 840 {}
N 580 900 540 900 {}
N 620 930 620 960 {}
N 620 900 680 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MC2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 840 2 0 {name=l45 lab=VB2}
C {lab_pin.sym} 540 900 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 620 960 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 680 900 2 0 {name=l48 lab=VSS}
N 920 870 920 840 {}
N 880 900 840 900 {}
N 920 930 920 960 {}
N 920 900 980 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MC3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 840 2 0 {name=l49 lab=VB3}
C {lab_pin.sym} 840 900 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 920 960 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 980 900 2 0 {name=l52 lab=VSS}
N 1220 870 1220 840 {}
N 1180 900 1140 900 {}
N 1220 930 1220 960 {}
N 1220 900 1280 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MC4
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 840 2 0 {name=l53 lab=VB4}
C {lab_pin.sym} 1140 900 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 1220 960 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 900 2 0 {name=l56 lab=VSS}
