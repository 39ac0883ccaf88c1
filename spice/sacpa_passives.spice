* Sacpa lumped passives: input match, 1:4 splitter and 4:1 combiner

* Every winding is an ideal L in series with R = 2 pi (60 GHz) L / 15, so Q is 15 at
* 60 GHz and rises with frequency. The dot of each winding is its first node (the hot end)
* and every coupling is positive, so the four cells add in phase at OUT and the splitter
* drives the four bases in phase. Reversing the two nodes of one winding puts its cell in
* anti-phase.

* input match
* The driver base is about 4 ohm in series form, too low for a shunt element at the base to
* raise to 50 ohm, so the match takes a second shunt winding at the pin. The base winding also
* carries the driver bias from VB.
.subckt sacpa_match IN OUT VB VSS lin=60p cw=11u lm=56p
Lin IN nin {lin}
Rin nin VSS {6.2831853*60e9*lin/15}
XC1 IN OUT cap_cmim w={cw} l={cw}
Lsh OUT nsh {lm}
Rsh nsh VB {6.2831853*60e9*lm/15}
.ends sacpa_match

* splitter
.subckt sacpa_splitter IN VD B1 B2 B3 B4 VB1 VB2 VB3 VB4 VSS kpp=0.56 lmid=35p lside=12p
.param rmid={6.2831853*60e9*lmid/15}
.param rside={6.2831853*60e9*lside/15}

* branch A (cells 1 and 2)
Lma IN nma {lmid}
Rma nma VD {rmid}
Lb1 B1 nb1 {lside}
Rb1 nb1 VB1 {rside}
Lb2 B2 nb2 {lside}
Rb2 nb2 VB2 {rside}
K1a Lma Lb1 0.75
K2a Lma Lb2 0.75
Kpa Lb1 Lb2 {kpp}

* branch B (cells 3 and 4)
Lmb IN nmb {lmid}
Rmb nmb VD {rmid}
Lb3 B3 nb3 {lside}
Rb3 nb3 VB3 {rside}
Lb4 B4 nb4 {lside}
Rb4 nb4 VB4 {rside}
K3b Lmb Lb3 0.75
K4b Lmb Lb4 0.75
Kpb Lb3 Lb4 {kpp}

* cold-end decoupling
XCa VD VSS cap_cmim w=36u l=36u
XCb VD VSS cap_cmim w=36u l=36u
.ends sacpa_splitter

* combiner
.subckt sacpa_combiner C1 C2 C3 C4 VCC OUT VSS kpp=0.56 lpri=54p lsec=575p
.param rpri={6.2831853*60e9*lpri/15}
.param rsec={6.2831853*60e9*lsec/15}

* branch A (cells 1 and 2)
Lp1 C1 np1 {lpri}
Rp1 np1 VCC {rpri}
Lsa OUT nsa {lsec}
Rsa nsa VSS {rsec}
Lp2 C2 np2 {lpri}
Rp2 np2 VCC {rpri}
K1a Lp1 Lsa 0.75
K2a Lp2 Lsa 0.75
Kpa Lp1 Lp2 {kpp}

* branch B (cells 3 and 4)
Lp3 C3 np3 {lpri}
Rp3 np3 VCC {rpri}
Lsb OUT nsb {lsec}
Rsb nsb VSS {rsec}
Lp4 C4 np4 {lpri}
Rp4 np4 VCC {rpri}
K3b Lp3 Lsb 0.75
K4b Lp4 Lsb 0.75
Kpb Lp3 Lp4 {kpp}

* cold-end decoupling, one per primary
XC1 VCC VSS cap_cmim w=36u l=36u
XC2 VCC VSS cap_cmim w=36u l=36u
XC3 VCC VSS cap_cmim w=36u l=36u
XC4 VCC VSS cap_cmim w=36u l=36u
.ends sacpa_combiner

* second-harmonic trap
* A series cmim and winding from a collector to VSS, resonant near 120 GHz. In-phase cells add
* their even harmonics, and without it the collector crest at 7 dBm sits 0.4 to 0.6 V above a
* sine with the same trough. It stays out of sacpa_combiner so that the passives bench measures
* the combiner alone. At 60 GHz it adds about 40 fF to the collector.
.subckt sacpa_trap A VSS ltrap=59p cw=4.4u
XC A nc cap_cmim w={cw} l={cw}
L nc nl {ltrap}
R nl VSS {6.2831853*60e9*ltrap/15}
.ends sacpa_trap
