* Sacpa eight-way S-parameters, powered down, 1 to 120 GHz
.include ../spice/sacpa8.spice

.param vdd=0.9 vdd12=1.2 iref=8.6m

* supplies, and the bench reference, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
BIREF vdd12 iref i = {iref}*((temper+273.15)/300.15)**2
VEN en 0 0

* ports
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa8

.control
set num_threads=1
op
sp lin 239 1g 120g 0
let Rbase = 50
wrs2p sp.s2p
.endc

.end
