* Sacpa eight-way power-down current of VCC and VDD12, bench reference apart
.include ../spice/sacpa8.spice

.param vdd=0.9 vdd12=1.2 iref=8.6m

* supplies; the reference, proportional to the square of absolute temperature, has its own source
* so that its current is left out
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
VREF vref 0 {vdd12}
BIREF vref iref i = {iref}*((temper+273.15)/300.15)**2
VEN en 0 0

RSRC rfin 0 50
RLOAD rfout 0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa8

* transient setting: pd (the .options and tran lines are written from sacpa/transient.py)
.options method=gear reltol=1e-4
.save i(vcc) i(vdd12) v(iref)

* Leakage is read from a transient, because a failed operating point silently becomes one.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 20n 0 50p
wrdata pd.dat i(vcc) i(vdd12) v(iref)
.endc

.end
