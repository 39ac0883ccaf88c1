* Sacpa peak Vce of every npn13G2, 7 dBm available, through enable and disable
.include ../spice/sacpa.spice

.param vdd=0.945 vdd12=1.32 iref=4.3m
.param f0=60e9 pav=7 kpp=0.56
.param vs={sqrt(8*50*1e-3*10**(pav/10))}
.param tramp={20/f0}

* enable sequence: on at 1 ns, off after the settled run, on again after 2 ns
.param ton=1n tedge=100p tfall=34.3333n gap=2n
.param ton2={tfall+gap}

* supplies, and the bench reference, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
BIREF vdd12 iref i = {iref}*((temper+273.15)/300.15)**2
VEN enx 0 PWL(0 0 {ton} 0 {ton+tedge} {vdd12} {tfall} {vdd12} {tfall+tedge} 0 {ton2} 0 {ton2+tedge} {vdd12})
REN enx en 100

* 50 ohm source whose envelope ramps over 20 periods
BSRC src 0 v = {vs}*min(time/{tramp}, 1)*sin(6.283185307179586*{f0}*time)
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa kpp={kpp}

.options method=gear reltol=1e-4
.save v(src) v(rfout) v(en) v(xdut.cd) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(iref)

* The enabled stretch lasts 2000 periods, six npn13G2 thermal time constants. If its last
* 20 periods differ from those 5.5 ns earlier by more than 0.02 dB, the stretch is doubled once.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 40.3333n 0 0.4p
meas tran late rms v(rfout) from=34.0n to=34.3333n
meas tran early rms v(rfout) from=28.5n to=28.8333n
let change = abs(20*log10(late/early))
if change > 0.02
  alterparam tfall=67.6667n
  reset
  tran 0.5p 73.6667n 0 0.4p
end
wrdata pout7.dat v(src) v(rfout) v(en) v(xdut.cd) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(iref)
.endc

.end
