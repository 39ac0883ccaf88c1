* Sacpa top level

.include sacpa_passives.spice
.include sacpa_core.spice

.subckt sacpa RFIN RFOUT VCC VDD12 VSS EN IREF

* input match and driver
XMATCH RFIN bd VBD VSS sacpa_match
XDRV bd cd VSS sacpa_drv

* driver mirror, two bias leaves for twice the cell ratio
XBIASD1 IREF VBD VSS sacpa_bias
XBIASD2 IREF VBD VSS sacpa_bias

* driver supply feed
* About 5 ohm of rppd drops 0.1 to 0.15 V, so the driver clips before its collector reaches
* 1.6 V at 7 dBm. It is rppd and not rsil because rsil rises by a fifth at 85 C, which put the
* driver into quasi-saturation at ss_hot.
XRFEED VCC vd VSS rppd w=40e-6 l=0.5e-6 b=0

* splitter, core and combiner
XSPLIT cd vd b1 b2 b3 b4 vb1 vb2 vb3 vb4 VSS sacpa_splitter
XCORE b1 b2 b3 b4 c1 c2 c3 c4 vb1 vb2 vb3 vb4 IREF VSS sacpa_core
XCOMB c1 c2 c3 c4 VCC RFOUT VSS sacpa_combiner

* enable
XEN EN IREF VBD vb1 vb2 vb3 vb4 VDD12 VSS sacpa_en

.ends sacpa
