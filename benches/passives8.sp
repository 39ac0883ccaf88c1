* Sacpa eight-way passives testbench at 60 GHz
.include ../spice/sacpa_passives.spice
.include ../spice/sacpa8_passives.spice

.param vdd=0.9 vdd12=1.2
.param kpp=0.56
.param rbase=6 cbase=350f cdrv=60f
.param rdin=4.1 cdin=435f

vcc vcc 0 {vdd}

* combiner, eight cells driven in phase
i1 0 d1 dc 0 ac 1
i2 0 d2 dc 0 ac 1
i3 0 d3 dc 0 ac 1
i4 0 d4 dc 0 ac 1
i5 0 d5 dc 0 ac 1
i6 0 d6 dc 0 ac 1
i7 0 d7 dc 0 ac 1
i8 0 d8 dc 0 ac 1
vc1 d1 c1 0
vc2 d2 c2 0
vc3 d3 c3 0
vc4 d4 c4 0
vc5 d5 c5 0
vc6 d6 c6 0
vc7 d7 c7 0
vc8 d8 c8 0
xcombiner c1 c2 c3 c4 c5 c6 c7 c8 vcc vcc out 0 sacpa_combiner8 kpp={kpp}
vout out load 0
rload load 0 50

* splitters from the two driver collectors, with the four-way passives bench's stand-ins for
* the transistors
idrva 0 da dc 0 ac 1
vsrca da drva 0
cdrva drva 0 {cdrv}
vdrva drva splita 0
xsplittera splita vcc b1 b2 b3 b4 0 0 0 0 0 sacpa_splitter kpp={kpp}
idrvb 0 db dc 0 ac 1
vsrcb db drvb 0
cdrvb drvb 0 {cdrv}
vdrvb drvb splitb 0
xsplitterb splitb vcc b5 b6 b7 b8 0 0 0 0 0 sacpa_splitter kpp={kpp}
vb1 b1 xb1 0
rb1 xb1 yb1 {rbase}
cb1 yb1 0 {cbase}
vb2 b2 xb2 0
rb2 xb2 yb2 {rbase}
cb2 yb2 0 {cbase}
vb3 b3 xb3 0
rb3 xb3 yb3 {rbase}
cb3 yb3 0 {cbase}
vb4 b4 xb4 0
rb4 xb4 yb4 {rbase}
cb4 yb4 0 {cbase}
vb5 b5 xb5 0
rb5 xb5 yb5 {rbase}
cb5 yb5 0 {cbase}
vb6 b6 xb6 0
rb6 xb6 yb6 {rbase}
cb6 yb6 0 {cbase}
vb7 b7 xb7 0
rb7 xb7 yb7 {rbase}
cb7 yb7 0 {cbase}
vb8 b8 xb8 0
rb8 xb8 yb8 {rbase}
cb8 yb8 0 {cbase}

* input match into the stand-ins of two driver bases in parallel
vin src 0 dc 0 ac 1
rsrc src x0 50
vrfin x0 rfin 0
xmatch rfin base 0 0 sacpa_match8
rdin base xdin {rdin/2}
cdin xdin 0 {2*cdin}

* bank A driven alone while bank B's collectors are off, each its estimated 80 fF or 120 fF,
* for the bank-off mode
.param coff_low=80f coff_high=120f
ia1 0 ea1 dc 0 ac 1
ia2 0 ea2 dc 0 ac 1
ia3 0 ea3 dc 0 ac 1
ia4 0 ea4 dc 0 ac 1
va1 ea1 a1 0
va2 ea2 a2 0
va3 ea3 a3 0
va4 ea4 a4 0
co5 o5 0 {coff_low}
co6 o6 0 {coff_low}
co7 o7 0 {coff_low}
co8 o8 0 {coff_low}
xbanklow a1 a2 a3 a4 o5 o6 o7 o8 vcc vcc outlow 0 sacpa_combiner8 kpp={kpp}
voutlow outlow loadlow 0
rloadlow loadlow 0 50
ih1 0 eh1 dc 0 ac 1
ih2 0 eh2 dc 0 ac 1
ih3 0 eh3 dc 0 ac 1
ih4 0 eh4 dc 0 ac 1
vh1 eh1 h1 0
vh2 eh2 h2 0
vh3 eh3 h3 0
vh4 eh4 h4 0
cp5 p5 0 {coff_high}
cp6 p6 0 {coff_high}
cp7 p7 0 {coff_high}
cp8 p8 0 {coff_high}
xbankhigh h1 h2 h3 h4 p5 p6 p7 p8 vcc vcc outhigh 0 sacpa_combiner8 kpp={kpp}
vouthigh outhigh loadhigh 0
rloadhigh loadhigh 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 60G 180G
wrdata passives_combiner.dat v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) i(vc1) i(vc2) i(vc3) i(vc4)
+ i(vc5) i(vc6) i(vc7) i(vc8) v(out) i(vout)
wrdata passives_splitter.dat v(drva) i(vsrca) v(splita) i(vdrva) v(drvb) i(vsrcb) v(splitb) i(vdrvb)
+ v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8)
wrdata passives_match.dat v(rfin) i(vrfin)
wrdata passives_bank_low.dat v(a1) v(a2) v(a3) v(a4) i(va1) i(va2) i(va3) i(va4) v(outlow) i(voutlow)
wrdata passives_bank_high.dat v(h1) v(h2) v(h3) v(h4) i(vh1) i(vh2) i(vh3) i(vh4) v(outhigh) i(vouthigh)
.endc

.end
