* Hand-written for tests/test_model_bench.py: an extracted core of two cells, each one
* npn13G2 behind a series rppd and a cmim with its damping rppd, a mirror on REF, and wiring
* capacitance of every kind that the cut of cell 1 must sort.
.subckt sacpa_core B1 B2 C1 C2 VB1 VB2 REF VSS
X0 B1 base_a VSS rppd l=2u w=0.5u b=0
X1 B1 mid_a cap_cmim l=20u w=20u
X2 base_a mid_a VSS rppd l=0.5u w=20u b=0
X3 C1 base_a VSS VSS
+ npn13g2 nx=10
X4 B2 base_b VSS rppd l=2u w=0.5u b=0
X5 B2 mid_b cap_cmim l=20u w=20u
X6 base_b mid_b VSS rppd l=0.5u w=20u b=0
X7 C2 base_b VSS VSS npn13g2 nx=10
X8 B1 B2 VSS rppd l=0.5u w=1u b=0
X9 REF VB1 VSS rppd l=1u w=0.5u b=0
X10 REF ref_base VSS rppd l=45u w=0.5u b=0
X11 REF ref_base VSS VSS npn13g2 nx=1
Cw0 B1 VSS 1e-14
Cw1 base_a VSS 2e-15
Cw2 base_a REF 3e-16
Cw3 mid_a VB2 4e-16
Cw4 base_a base_b 5e-16
Cw5 C1 base_b 6e-16
Cw6 B1 net_7 7e-16
Cw7 B2 VSS 8e-15
Cw8 C2 VSS 9e-15
Cw9 B1 B2 1e-15
Cw10 C1 VSS 3e-15
Cw11 ref_base VSS 2e-16
Rfloat0 net_7 0 1e15
.ends
