* Sacpa eight-way lumped passives: input match for two drivers, combiner of four branches

* input match
* Both drivers hang on OUT and move in step, so each must see twice the match's impedance, and
* that must be the four-way match's at 60, 120 and 180 GHz for the model's driver law to hold.
* The 50 ohm source has to look like 25 ohm to them, which the four-way's pin winding scaled by
* half can't give beyond one frequency. A transformer at the pin (primary from IN to VSS,
* secondary from S to VSS, k 0.75 as every winding) steps it down, and the cmims across the pin
* and the secondary tune its leakage. The series cmim and base winding follow the four-way's.
* These sizes hold each driver's share within 4 % of the four-way's impedance at the three
* frequencies with every cmim 10 % high or low.
.subckt sacpa_match8 IN OUT VB VSS lp=90p ls=27p cpin=3u csec=4.5u cw=14.4u lm=20.4p
XCP IN VSS cap_cmim w={cpin} l={cpin}
Lp IN np {lp}
Rp np VSS {6.2831853*60e9*lp/15}
Ls S ns {ls}
Rs ns VSS {6.2831853*60e9*ls/15}
K Lp Ls 0.75
XCS S VSS cap_cmim w={csec} l={csec}
XC1 S OUT cap_cmim w={cw} l={cw}
Lsh OUT nsh {lm}
Rsh nsh VB {6.2831853*60e9*lm/15}
.ends sacpa_match8

* combiner
* Four secondaries share RFOUT, so each sees 200 ohm where a four-way secondary sees 100.
* Doubling each secondary's inductance doubles its resistance too, so the whole secondary loop
* doubles and every primary sees the four-way's impedance at every frequency (ITR 4.62, r_cell
* 28.5 ohm, 1.17 dB in the lumped model). Each half keeps its own cold-end feed.
.subckt sacpa_combiner8 C1 C2 C3 C4 C5 C6 C7 C8 VCA VCB OUT VSS kpp=0.56 lsec=1150p
XA C1 C2 C3 C4 VCA OUT VSS sacpa_combiner kpp={kpp} lsec={lsec}
XB C5 C6 C7 C8 VCB OUT VSS sacpa_combiner kpp={kpp} lsec={lsec}
.ends sacpa_combiner8
