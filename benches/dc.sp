* Sacpa DC collector currents of the driver and the four cells, enabled, no RF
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

* transient setting: dc (the .options and tran lines are written from sacpa/transient.py)
.options method=gear reltol=1e-4
.save v(xdut.vc) i(vcc) i(vdd12) v(xdut.vd) v(xdut.xsplit.nma) v(xdut.xsplit.nmb)
+ v(xdut.xcomb.np1) v(xdut.xcomb.np2) v(xdut.xcomb.np3) v(xdut.xcomb.np4)

* Currents are read from a transient, because a failed operating point silently becomes one.
* Each collector current is the drop across the series resistor of its feed winding (the
* combiner primaries, the splitter's middle windings) over that resistor's own value, so the
* core is never touched and an extracted core reads the same way.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 30n 0 50p
let i_drv = (v(xdut.vd) - v(xdut.xsplit.nma)) / @r.xdut.xsplit.rma[resistance]
+ + (v(xdut.vd) - v(xdut.xsplit.nmb)) / @r.xdut.xsplit.rmb[resistance]
let i_cell1 = (v(xdut.vc) - v(xdut.xcomb.np1)) / @r.xdut.xcomb.rp1[resistance]
let i_cell2 = (v(xdut.vc) - v(xdut.xcomb.np2)) / @r.xdut.xcomb.rp2[resistance]
let i_cell3 = (v(xdut.vc) - v(xdut.xcomb.np3)) / @r.xdut.xcomb.rp3[resistance]
let i_cell4 = (v(xdut.vc) - v(xdut.xcomb.np4)) / @r.xdut.xcomb.rp4[resistance]
wrdata dc.dat i_drv i_cell1 i_cell2 i_cell3 i_cell4 i(vcc) i(vdd12)
.endc

.end
