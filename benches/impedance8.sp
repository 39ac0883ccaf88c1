* Sacpa impedances that the drivers and cells see, four-way and eight-way macros side by side
.include ../spice/sacpa.spice
.include ../spice/sacpa8.spice

.param vdd=0.9 vdd12=1.2 iref=4.3m

* supplies, and the bench references, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
VEN en 0 {vdd12}
BIREF4 vdd12 iref4 i = {iref}*((temper+273.15)/300.15)**2
BIREF8 vdd12 iref8 i = {2*iref}*((temper+273.15)/300.15)**2

* each macro between an undriven 50 ohm source and a 50 ohm load
VSRC4 src4 0 dc 0 ac 0
RSRC4 src4 rfin4 50
RLOAD4 rfout4 0 50
VSRC8 src8 0 dc 0 ac 0
RSRC8 src8 rfin8 50
RLOAD8 rfout8 0 50
X4 rfin4 rfout4 vcc vdd12 0 en iref4 sacpa
X8 rfin8 rfout8 vcc vdd12 0 en iref8 sacpa8

* Test currents, one group at a time: into the driver bases, into every cell base, or into
* every collector, all in phase, so that each impedance is the one that the stage sees in use.
IDRV4 0 x4.bd dc 0 ac 1
IDRV8 0 x8.bd dc 0 ac 1
IB41 0 x4.b1 dc 0 ac 0
IB42 0 x4.b2 dc 0 ac 0
IB43 0 x4.b3 dc 0 ac 0
IB44 0 x4.b4 dc 0 ac 0
IB81 0 x8.xa.b1 dc 0 ac 0
IB82 0 x8.xa.b2 dc 0 ac 0
IB83 0 x8.xa.b3 dc 0 ac 0
IB84 0 x8.xa.b4 dc 0 ac 0
IB85 0 x8.xb.b1 dc 0 ac 0
IB86 0 x8.xb.b2 dc 0 ac 0
IB87 0 x8.xb.b3 dc 0 ac 0
IB88 0 x8.xb.b4 dc 0 ac 0
IC41 0 x4.c1 dc 0 ac 0
IC42 0 x4.c2 dc 0 ac 0
IC43 0 x4.c3 dc 0 ac 0
IC44 0 x4.c4 dc 0 ac 0
IC81 0 x8.c1 dc 0 ac 0
IC82 0 x8.c2 dc 0 ac 0
IC83 0 x8.c3 dc 0 ac 0
IC84 0 x8.c4 dc 0 ac 0
IC85 0 x8.c5 dc 0 ac 0
IC86 0 x8.c6 dc 0 ac 0
IC87 0 x8.c7 dc 0 ac 0
IC88 0 x8.c8 dc 0 ac 0

* Each impedance is the node voltage over the current that leaves the node into the network
* around the stage: the match (its base winding, and through its series cmim the pin winding
* and the source), a splitter winding, or a combiner primary and the trap. The two drivers of
* the eight-way macro share the match in step, so each sees twice its impedance.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 3 60g 180g
let zdrv4 = v(x4.bd) / (i(l.x4.xmatch.lsh) + (v(x4.xmatch.xc1.1) - v(rfin4)) / @r.x4.xmatch.xc1.r1[resistance])
let zdrv8 = 2 * v(x8.bd) / (i(l.x8.xmatch.lsh) + (v(x8.xmatch.xc1.1) - v(x8.xmatch.s)) / @r.x8.xmatch.xc1.r1[resistance])
let zpin4 = v(x4.bd) / (i(l.x4.xmatch.lsh) + i(l.x4.xmatch.lin) + i(vsrc4))
wrdata impedance_drivers.dat zdrv4 zdrv8 zpin4
alter idrv4 acmag = 0
alter idrv8 acmag = 0
alter ib41 acmag = 1
alter ib42 acmag = 1
alter ib43 acmag = 1
alter ib44 acmag = 1
alter ib81 acmag = 1
alter ib82 acmag = 1
alter ib83 acmag = 1
alter ib84 acmag = 1
alter ib85 acmag = 1
alter ib86 acmag = 1
alter ib87 acmag = 1
alter ib88 acmag = 1
ac lin 3 60g 180g
let zb41 = v(x4.b1) / i(l.x4.xsplit.lb1)
let zb42 = v(x4.b2) / i(l.x4.xsplit.lb2)
let zb43 = v(x4.b3) / i(l.x4.xsplit.lb3)
let zb44 = v(x4.b4) / i(l.x4.xsplit.lb4)
let zb81 = v(x8.xa.b1) / i(l.x8.xa.xsplit.lb1)
let zb82 = v(x8.xa.b2) / i(l.x8.xa.xsplit.lb2)
let zb83 = v(x8.xa.b3) / i(l.x8.xa.xsplit.lb3)
let zb84 = v(x8.xa.b4) / i(l.x8.xa.xsplit.lb4)
let zb85 = v(x8.xb.b1) / i(l.x8.xb.xsplit.lb1)
let zb86 = v(x8.xb.b2) / i(l.x8.xb.xsplit.lb2)
let zb87 = v(x8.xb.b3) / i(l.x8.xb.xsplit.lb3)
let zb88 = v(x8.xb.b4) / i(l.x8.xb.xsplit.lb4)
wrdata impedance_bases.dat zb41 zb42 zb43 zb44 zb81 zb82 zb83 zb84 zb85 zb86 zb87 zb88
alter ib41 acmag = 0
alter ib42 acmag = 0
alter ib43 acmag = 0
alter ib44 acmag = 0
alter ib81 acmag = 0
alter ib82 acmag = 0
alter ib83 acmag = 0
alter ib84 acmag = 0
alter ib85 acmag = 0
alter ib86 acmag = 0
alter ib87 acmag = 0
alter ib88 acmag = 0
alter ic41 acmag = 1
alter ic42 acmag = 1
alter ic43 acmag = 1
alter ic44 acmag = 1
alter ic81 acmag = 1
alter ic82 acmag = 1
alter ic83 acmag = 1
alter ic84 acmag = 1
alter ic85 acmag = 1
alter ic86 acmag = 1
alter ic87 acmag = 1
alter ic88 acmag = 1
ac lin 3 60g 180g
let zc41 = v(x4.c1) / (i(l.x4.xcomb.lp1) + i(l.x4.xtrap1.l))
let zc42 = v(x4.c2) / (i(l.x4.xcomb.lp2) + i(l.x4.xtrap2.l))
let zc43 = v(x4.c3) / (i(l.x4.xcomb.lp3) + i(l.x4.xtrap3.l))
let zc44 = v(x4.c4) / (i(l.x4.xcomb.lp4) + i(l.x4.xtrap4.l))
let zc81 = v(x8.c1) / (i(l.x8.xcomb.xa.lp1) + i(l.x8.xa.xtrap1.l))
let zc82 = v(x8.c2) / (i(l.x8.xcomb.xa.lp2) + i(l.x8.xa.xtrap2.l))
let zc83 = v(x8.c3) / (i(l.x8.xcomb.xa.lp3) + i(l.x8.xa.xtrap3.l))
let zc84 = v(x8.c4) / (i(l.x8.xcomb.xa.lp4) + i(l.x8.xa.xtrap4.l))
let zc85 = v(x8.c5) / (i(l.x8.xcomb.xb.lp1) + i(l.x8.xb.xtrap1.l))
let zc86 = v(x8.c6) / (i(l.x8.xcomb.xb.lp2) + i(l.x8.xb.xtrap2.l))
let zc87 = v(x8.c7) / (i(l.x8.xcomb.xb.lp3) + i(l.x8.xb.xtrap3.l))
let zc88 = v(x8.c8) / (i(l.x8.xcomb.xb.lp4) + i(l.x8.xb.xtrap4.l))
wrdata impedance_collectors.dat zc41 zc42 zc43 zc44 zc81 zc82 zc83 zc84 zc85 zc86 zc87 zc88
.endc

.end
