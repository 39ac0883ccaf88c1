* Sacpa output power and PAE, 4 dBm available at 60 GHz
.include ../spice/sacpa.spice

.param vdd=0.9 vdd12=1.2 iref=4.3m
.param f0=60e9 pav=4 kpp=0.56
.param vs={sqrt(8*50*1e-3*10**(pav/10))}
.param tramp={20/f0}

* supplies, and the bench reference, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
BIREF vdd12 iref i = {iref}*((temper+273.15)/300.15)**2
VEN en 0 {vdd12}

* 50 ohm source whose envelope ramps over 20 periods
BSRC src 0 v = {vs}*min(time/{tramp}, 1)*sin(6.283185307179586*{f0}*time)
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa kpp={kpp}

.options method=gear reltol=1e-4
.save v(src) v(rfout) i(vcc) i(vdd12)

* Run 2000 periods past the ramp, six npn13G2 thermal time constants. If the last 20 periods
* differ from those 5.5 ns earlier by more than 0.02 dB, run once more at twice the length.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 33.6667n 0 0.4p
meas tran late rms v(rfout) from=33.3333n to=33.6667n
meas tran early rms v(rfout) from=27.8333n to=28.1667n
let change = abs(20*log10(late/early))
if change > 0.02
  tran 0.5p 67.3333n 0 0.4p
end
wrdata pout.dat v(src) v(rfout) i(vcc) i(vdd12)
.endc

.end
