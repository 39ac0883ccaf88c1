* Hand-written for tests/test_model_bench.py: a cut-down extracted core whose port
* capacitances are known. B1 has 10 + 2 = 12 fF (its 5 fF to B2 swings in phase and is left
* out), C1 has 3 fF, C2 has 1 fF, and the capacitor outside the core is ignored.
.subckt sacpa_core B1 B2 B3 B4 C1 C2 C3 C4 VB1 VB2 VB3 VB4 REF VSS
X0 B1 B2 VSS rppd l=0.5u w=1u b=0
Cw0 B1 VSS 1e-14
Cw1 net_7 B1 2e-15
Cw2 B1 B2 5e-15
Cw3 C1 VSS 3e-15
Cw4 C2 net_9 1e-15
.ends
.subckt other B1 VSS
C1 B1 VSS 1e-12
.ends
