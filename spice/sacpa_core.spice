* Sacpa power core: four cells with their mirrors and ballast

.subckt sacpa_core B1 B2 B3 B4 C1 C2 C3 C4 VB1 VB2 VB3 VB4 REF VSS

* power cells
XCELL1 B1 C1 VSS sacpa_cell
XCELL2 B2 C2 VSS sacpa_cell
XCELL3 B3 C3 VSS sacpa_cell
XCELL4 B4 C4 VSS sacpa_cell

* one mirror per cell on the shared reference line
XBIAS1 REF VB1 VSS sacpa_bias
XBIAS2 REF VB2 VSS sacpa_bias
XBIAS3 REF VB3 VSS sacpa_bias
XBIAS4 REF VB4 VSS sacpa_bias

* odd-mode damping
* The bases of all four cells sit at one bias voltage and swing in phase in normal use, so these
* carry neither DC nor in-phase current. They load only anti-phase patterns of the cells.
* About 200 ohm each. The odd bench at tt peaks at 29 ohm near 102 GHz with or without them,
* because the cells' own output conductance and base resistors already load these modes, so
* they are kept as margin for the drawn core.
XRODD12 B1 B2 VSS rppd w=1e-6 l=0.5e-6 b=0
XRODD34 B3 B4 VSS rppd w=1e-6 l=0.5e-6 b=0
XRODD23 B2 B3 VSS rppd w=1e-6 l=0.5e-6 b=0

.ends sacpa_core
