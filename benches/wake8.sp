* Sacpa eight-way wake-up from power-down with the 7 dBm carrier on (each cell driven as by 4 dBm
* in the four-way macro), three enable rises
.include ../spice/sacpa8.spice

.param vdd=0.9 vdd12=1.2 iref=8.6m
.param f0=60e9 pav=7
.param vs={sqrt(8*50*1e-3*10**(pav/10))}
.param tramp={20/f0}

* Enable rises from a cold start, after a 0.4 ns gap (half the pulse timer's RC) and after
* a 2 ns gap, long enough for the clamps to empty the bias nodes.
.param tedge=100p
.param ton1=1n toff1=31n ton2=31.4n toff2=46.4n ton3=48.4n

* supplies, and the bench reference, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
BIREF vdd12 iref i = {iref}*((temper+273.15)/300.15)**2
VEN enx 0 PWL(0 0 {ton1} 0 {ton1+tedge} {vdd12} {toff1} {vdd12} {toff1+tedge} 0 {ton2} 0 {ton2+tedge} {vdd12}
+ {toff2} {vdd12} {toff2+tedge} 0 {ton3} 0 {ton3+tedge} {vdd12})
REN enx en 100

* 50 ohm source whose envelope ramps over 20 periods
BSRC src 0 v = {vs}*min(time/{tramp}, 1)*sin(6.283185307179586*{f0}*time)
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa8

* transient setting: wake (the .options and tran lines are written from sacpa/transient.py)
.options method=trap reltol=1e-7 trtol=7000
.options klu
.save v(rfout) v(en)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2p 63.4n 0 0.2p
wrdata wake.dat v(rfout) v(en)
.endc

.end
