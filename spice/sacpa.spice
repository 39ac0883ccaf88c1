* Sacpa top level

.include sacpa_passives.spice
.include sacpa_core.spice

* kpp is the coupling of the two primaries of a branch, in splitter and combiner alike
.subckt sacpa RFIN RFOUT VCC VDD12 VSS EN IREF kpp=0.56

* input match and driver
XMATCH RFIN bd VBD VSS sacpa_match
XDRV bd cd VSS sacpa_drv

* driver mirror, two bias leaves for twice the cell ratio
XBIASD1 IREF VBD VSS sacpa_bias
XBIASD2 IREF VBD VSS sacpa_bias

* driver supply feed
* About 6 ohm of rppd drops 0.1 to 0.2 V, so the driver clips before its collector reaches
* 1.6 V at 7 dBm. It is rppd and not rsil because rsil rises by a fifth at 85 C, which put the
* driver into quasi-saturation at ss_hot.
XRFEED VCC vd VSS rppd w=33e-6 l=0.5e-6 b=0

* second-harmonic trap at the driver collector, 20 fF with 88 pH
XTRAPD cd VSS sacpa_trap cw=3.6u ltrap=88p

* splitter, core and combiner
XSPLIT cd vd b1 b2 b3 b4 vb1 vb2 vb3 vb4 VSS sacpa_splitter kpp={kpp}
XCORE b1 b2 b3 b4 c1 c2 c3 c4 vb1 vb2 vb3 vb4 IREF VSS sacpa_core
XCOMB c1 c2 c3 c4 vc RFOUT VSS sacpa_combiner kpp={kpp}

* cell supply feed
* About 1.55 ohm of rppd shared by the four primaries (1.42 at bcs, 1.67 at wcs). At
* ff_cold the cells' mean current rises from about 40 mA at rest to 100 mA at 7 dBm, so the cold
* ends drop by about 0.14 V where the crest would otherwise pass 1.6 V, and by less at ss_hot
* and 4 dBm. l is 1.1 um since the converged runs: 0.8 um left 1.615 V at ff_cold and k_pp 0.7.
XCFEED VCC vc VSS rppd w=230e-6 l=1.1e-6 b=0

* second-harmonic traps at the cell collectors, 30 fF with 59 pH
XTRAP1 c1 VSS sacpa_trap
XTRAP2 c2 VSS sacpa_trap
XTRAP3 c3 VSS sacpa_trap
XTRAP4 c4 VSS sacpa_trap

* enable
XEN EN IREF VBD vb1 vb2 vb3 vb4 VDD12 VSS sacpa_en

.ends sacpa
