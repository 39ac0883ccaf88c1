* Sacpa eight-way peak Vce of every npn13G2, 10 dBm available, through enable and disable (circuit of the crest8 bench, run by benches/pout7.py)
.include ../spice/sacpa8.spice

.param vdd=0.945 vdd12=1.32 iref=8.6m
.param f0=60e9 pav=10 kpp=0.56
.param vs={sqrt(8*50*1e-3*10**(pav/10))}
.param tramp={20/f0}

* enable: low until ton for a cold start, or high from the start when on is 1; off at tfall,
* on again after the gap
.param on=0 ton=1n tedge=100p tfall=1u gap=2n
.param ton2={tfall+gap}

* supplies, and the bench reference, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
BIREF vdd12 iref i = {iref}*((temper+273.15)/300.15)**2
VEN enx 0 PWL(0 {on*vdd12} {ton} {on*vdd12} {ton+tedge} {vdd12} {tfall} {vdd12} {tfall+tedge} 0 {ton2} 0
+ {ton2+tedge} {vdd12})
REN enx en 100

* 50 ohm source whose envelope ramps over 20 periods
BSRC src 0 v = {vs}*min(time/{tramp}, 1)*sin(6.283185307179586*{f0}*time)
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa8 kpp={kpp}

.end
