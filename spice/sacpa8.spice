* Sacpa eight-way top level

.include sacpa_passives.spice
.include sacpa8_passives.spice
.include sacpa_core.spice

* One half is the four-way macro's chain up to its collectors: the driver with its two mirror
* leaves, feed and trap, the splitter, the core with a trap at each collector and its own cell
* feed, and an enable for its own bias nodes. The drivers of both halves share the match's
* output bd and the bias node VBD, so both enables clamp VBD.
.subckt sacpa_half BD VBD C1 C2 C3 C4 VC VCC VDD12 VSS EN IREF kpp=0.56

* driver, its mirror, feed and trap
XDRV BD cd VSS sacpa_drv
XBIASD1 IREF VBD VSS sacpa_bias
XBIASD2 IREF VBD VSS sacpa_bias
XRFEED VCC vd VSS rppd w=33e-6 l=0.5e-6 b=0
XTRAPD cd VSS sacpa_trap cw=3.6u ltrap=88p

* splitter and core
XSPLIT cd vd b1 b2 b3 b4 vb1 vb2 vb3 vb4 VSS sacpa_splitter kpp={kpp}
XCORE b1 b2 b3 b4 C1 C2 C3 C4 vb1 vb2 vb3 vb4 IREF VSS sacpa_core

* cell feed and traps, as in the four-way macro, so each half drops what the four-way drops
XCFEED VCC VC VSS rppd w=230e-6 l=1.1e-6 b=0
XTRAP1 C1 VSS sacpa_trap
XTRAP2 C2 VSS sacpa_trap
XTRAP3 C3 VSS sacpa_trap
XTRAP4 C4 VSS sacpa_trap

* enable
XEN EN IREF VBD vb1 vb2 vb3 vb4 VDD12 VSS sacpa_en

.ends sacpa_half

* IREF carries twice the four-way's reference, because twelve references share the line
.subckt sacpa8 RFIN RFOUT VCC VDD12 VSS EN IREF kpp=0.56

XMATCH RFIN bd VBD VSS sacpa_match8

* half A drives cells 1 to 4, half B cells 5 to 8
XA bd VBD c1 c2 c3 c4 vca VCC VDD12 VSS EN IREF sacpa_half kpp={kpp}
XB bd VBD c5 c6 c7 c8 vcb VCC VDD12 VSS EN IREF sacpa_half kpp={kpp}

XCOMB c1 c2 c3 c4 c5 c6 c7 c8 vca vcb RFOUT VSS sacpa_combiner8 kpp={kpp}

.ends sacpa8
