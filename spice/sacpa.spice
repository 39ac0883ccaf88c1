* Sacpa top level

.include sacpa_passives.spice
.include sacpa_core.spice

.subckt sacpa RFIN RFOUT VCC VDD12 VSS EN IREF

* input match and driver
XMATCH RFIN bd VBD VSS sacpa_match lm=30p cw=20e-6
XDRV bd cd VSS sacpa_drv

* driver mirror, two bias leaves for twice the cell ratio
XBIASD1 IREF VBD VSS sacpa_bias
XBIASD2 IREF VBD VSS sacpa_bias

* splitter, core and combiner
XSPLIT cd VCC b1 b2 b3 b4 vb1 vb2 vb3 vb4 VSS sacpa_splitter
XCORE b1 b2 b3 b4 c1 c2 c3 c4 vb1 vb2 vb3 vb4 IREF VSS sacpa_core
XCOMB c1 c2 c3 c4 VCC RFOUT VSS sacpa_combiner

* enable
XEN EN IREF VBD vb1 vb2 vb3 vb4 VDD12 VSS sacpa_en

.ends sacpa
