* Sacpa anti-phase modes of the four cells, 1 to 200 GHz and an anti-phase kick
.include ../spice/sacpa.spice

.param vdd=0.9 vdd12=1.2 iref=4.3m

* supplies, and the bench reference, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
BIREF vdd12 iref i = {iref}*((temper+273.15)/300.15)**2
VEN en 0 {vdd12}

RSRC rfin 0 50
RLOAD rfout 0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa

* Internal ports: AC currents into the four collectors in the pattern of one odd mode. Pattern
* "pair" drives the two cells of a branch against each other, pattern "branch" the branches.
* The same sources give a 2 mA, 10 ps anti-phase kick at 20 ps for the transient.
.param pair=1 branch=0
.param k2={pair*(-1)+branch} k3={branch*(-1)+pair}
IK1 0 xdut.c1 dc 0 ac 1 pwl(0 0 20p 0 25p 2m 30p 2m 35p 0)
IK2 0 xdut.c2 dc 0 ac {k2} pwl(0 0 20p 0 25p {2m*k2} 30p {2m*k2} 35p 0)
IK3 0 xdut.c3 dc 0 ac {k3} pwl(0 0 20p 0 25p {2m*k3} 30p {2m*k3} 35p 0)
IK4 0 xdut.c4 dc 0 ac -1 pwl(0 0 20p 0 25p -2m 30p -2m 35p 0)

* transient setting: odd (the .options and tran lines are written from sacpa/transient.py)
.options method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 200 1g 200g
wrdata odd_pair.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
tran 0.2p 1.5n 0 0.2p
wrdata kick_pair.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
alterparam pair=0
alterparam branch=1
reset
op
ac lin 200 1g 200g
wrdata odd_branch.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
tran 0.2p 1.5n 0 0.2p
wrdata kick_branch.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
.endc

.end
