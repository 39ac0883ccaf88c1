* Sacpa gain from each cell's base to RFOUT at 60 GHz, enabled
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

* AC current into the base of one cell at a time, chosen by cell
.param cell=1
IB1 0 xdut.b1 dc 0 ac {cell == 1 ? 1m : 0}
IB2 0 xdut.b2 dc 0 ac {cell == 2 ? 1m : 0}
IB3 0 xdut.b3 dc 0 ac {cell == 3 ? 1m : 0}
IB4 0 xdut.b4 dc 0 ac {cell == 4 ? 1m : 0}

* The other three bases are held at AC ground. Left open, the splitter carries one base's
* drive to all four cells within 0.7 dB, so every figure would be that of the whole bank and
* one dead instance would move its cell by about 1 dB. 1 nF is 2.7 mohm at 60 GHz and
* open at DC, so the bias is untouched.
CB1 xdut.b1 0 {cell == 1 ? 0 : 1n}
CB2 xdut.b2 0 {cell == 2 ? 0 : 1n}
CB3 xdut.b3 0 {cell == 3 ? 0 : 1n}
CB4 xdut.b4 0 {cell == 4 ? 0 : 1n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 3 59g 61g
wrdata cellgain1.dat v(rfout) v(xdut.b1)
alterparam cell=2
reset
op
ac lin 3 59g 61g
wrdata cellgain2.dat v(rfout) v(xdut.b2)
alterparam cell=3
reset
op
ac lin 3 59g 61g
wrdata cellgain3.dat v(rfout) v(xdut.b3)
alterparam cell=4
reset
op
ac lin 3 59g 61g
wrdata cellgain4.dat v(rfout) v(xdut.b4)
.endc

.end
