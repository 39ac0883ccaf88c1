* Sacpa eight-way anti-phase modes of the eight cells, 1 to 200 GHz and an anti-phase kick
.include ../spice/sacpa8.spice

.param vdd=0.9 vdd12=1.2 iref=8.6m

* supplies, and the bench reference, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
BIREF vdd12 iref i = {iref}*((temper+273.15)/300.15)**2
VEN en 0 {vdd12}

RSRC rfin 0 50
RLOAD rfout 0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa8

* Internal ports: AC currents into the eight collectors in the pattern of one odd mode. "pair"
* drives the two cells of a branch against each other, "branch" the two branches of a half,
* and "half" the two halves, whose secondaries then hold RFOUT at 0 V. The same sources give
* a 2 mA, 10 ps anti-phase kick at 20 ps for the transient.
.param pair=1 branch=0 half=0
.param k2={-pair+branch+half} k3={pair-branch+half} k4={-pair-branch+half}
.param k5={pair+branch-half} k6={-pair+branch-half} k7={pair-branch-half} k8={-pair-branch-half}
IK1 0 xdut.c1 dc 0 ac 1 pwl(0 0 20p 0 25p 2m 30p 2m 35p 0)
IK2 0 xdut.c2 dc 0 ac {k2} pwl(0 0 20p 0 25p {2m*k2} 30p {2m*k2} 35p 0)
IK3 0 xdut.c3 dc 0 ac {k3} pwl(0 0 20p 0 25p {2m*k3} 30p {2m*k3} 35p 0)
IK4 0 xdut.c4 dc 0 ac {k4} pwl(0 0 20p 0 25p {2m*k4} 30p {2m*k4} 35p 0)
IK5 0 xdut.c5 dc 0 ac {k5} pwl(0 0 20p 0 25p {2m*k5} 30p {2m*k5} 35p 0)
IK6 0 xdut.c6 dc 0 ac {k6} pwl(0 0 20p 0 25p {2m*k6} 30p {2m*k6} 35p 0)
IK7 0 xdut.c7 dc 0 ac {k7} pwl(0 0 20p 0 25p {2m*k7} 30p {2m*k7} 35p 0)
IK8 0 xdut.c8 dc 0 ac {k8} pwl(0 0 20p 0 25p {2m*k8} 30p {2m*k8} 35p 0)

* transient setting: odd (the .options and tran lines are written from sacpa/transient.py)
.options method=trap reltol=1e-3

* KLU, because the eight-way matrix fills in badly under the default sparse solver
.options klu
.save v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 200 1g 200g
wrdata odd_pair.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8)
tran 0.2p 1.5n 0 0.2p
wrdata kick_pair.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8)
alterparam pair=0
alterparam branch=1
reset
op
ac lin 200 1g 200g
wrdata odd_branch.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8)
tran 0.2p 1.5n 0 0.2p
wrdata kick_branch.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8)
alterparam branch=0
alterparam half=1
reset
op
ac lin 200 1g 200g
wrdata odd_half.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8)
tran 0.2p 1.5n 0 0.2p
wrdata kick_half.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8)
.endc

.end
