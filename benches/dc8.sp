* Sacpa eight-way DC collector currents of the two drivers and the eight cells, enabled, no RF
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

* transient setting: dc (the .options and tran lines are written from sacpa/transient.py)
.options method=gear reltol=1e-4
.save i(vcc) i(vdd12) v(xdut.xa.vd) v(xdut.xa.xsplit.nma) v(xdut.xa.xsplit.nmb)
+ v(xdut.xb.vd) v(xdut.xb.xsplit.nma) v(xdut.xb.xsplit.nmb) v(xdut.vca) v(xdut.vcb)
+ v(xdut.xcomb.xa.np1) v(xdut.xcomb.xa.np2) v(xdut.xcomb.xa.np3) v(xdut.xcomb.xa.np4)
+ v(xdut.xcomb.xb.np1) v(xdut.xcomb.xb.np2) v(xdut.xcomb.xb.np3) v(xdut.xcomb.xb.np4)

* Each collector current is the drop across the series resistor of its feed winding over that
* resistor's own value, as in the four-way dc bench.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 30n 0 50p
let i_drv1 = (v(xdut.xa.vd) - v(xdut.xa.xsplit.nma)) / @r.xdut.xa.xsplit.rma[resistance]
+ + (v(xdut.xa.vd) - v(xdut.xa.xsplit.nmb)) / @r.xdut.xa.xsplit.rmb[resistance]
let i_drv2 = (v(xdut.xb.vd) - v(xdut.xb.xsplit.nma)) / @r.xdut.xb.xsplit.rma[resistance]
+ + (v(xdut.xb.vd) - v(xdut.xb.xsplit.nmb)) / @r.xdut.xb.xsplit.rmb[resistance]
let i_cell1 = (v(xdut.vca) - v(xdut.xcomb.xa.np1)) / @r.xdut.xcomb.xa.rp1[resistance]
let i_cell2 = (v(xdut.vca) - v(xdut.xcomb.xa.np2)) / @r.xdut.xcomb.xa.rp2[resistance]
let i_cell3 = (v(xdut.vca) - v(xdut.xcomb.xa.np3)) / @r.xdut.xcomb.xa.rp3[resistance]
let i_cell4 = (v(xdut.vca) - v(xdut.xcomb.xa.np4)) / @r.xdut.xcomb.xa.rp4[resistance]
let i_cell5 = (v(xdut.vcb) - v(xdut.xcomb.xb.np1)) / @r.xdut.xcomb.xb.rp1[resistance]
let i_cell6 = (v(xdut.vcb) - v(xdut.xcomb.xb.np2)) / @r.xdut.xcomb.xb.rp2[resistance]
let i_cell7 = (v(xdut.vcb) - v(xdut.xcomb.xb.np3)) / @r.xdut.xcomb.xb.rp3[resistance]
let i_cell8 = (v(xdut.vcb) - v(xdut.xcomb.xb.np4)) / @r.xdut.xcomb.xb.rp4[resistance]
wrdata dc.dat i_drv1 i_drv2 i_cell1 i_cell2 i_cell3 i_cell4 i_cell5 i_cell6 i_cell7 i_cell8 i(vcc) i(vdd12)
.endc

.end
