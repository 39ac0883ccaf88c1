* Sacpa anti-phase modes of the four cells, 1 to 200 GHz
.include ../spice/sacpa.spice

.param vdd=0.9 vdd12=1.2 iref=3.6m

* supplies and bench reference
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
IREF vdd12 iref {iref}
VEN en 0 {vdd12}

RSRC rfin 0 50
RLOAD rfout 0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa

* Internal ports: AC currents into the four collectors in the pattern of one odd mode. Pattern
* "pair" drives the two cells of a branch against each other, pattern "branch" the branches.
.param pair=1 branch=0
IK1 0 xdut.c1 dc 0 ac 1
IK2 0 xdut.c2 dc 0 ac {pair*(-1)+branch}
IK3 0 xdut.c3 dc 0 ac {branch*(-1)+pair}
IK4 0 xdut.c4 dc 0 ac -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 200 1g 200g
wrdata odd_pair.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
alterparam pair=0
alterparam branch=1
reset
op
ac lin 200 1g 200g
wrdata odd_branch.dat v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
.endc

.end
