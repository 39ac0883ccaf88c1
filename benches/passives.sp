* Sacpa passives testbench at 60 GHz
.include ../spice/sacpa_passives.spice

.param vdd=0.9 vdd12=1.2
.param kpp=0.56
.param rbase=6 cbase=350f cdrv=60f
.param rdin=4.1 cdin=435f

vcc vcc 0 {vdd}

* combiner, four cells driven in phase
i1 0 d1 dc 0 ac 1
i2 0 d2 dc 0 ac 1
i3 0 d3 dc 0 ac 1
i4 0 d4 dc 0 ac 1
vc1 d1 c1 0
vc2 d2 c2 0
vc3 d3 c3 0
vc4 d4 c4 0
xcombiner c1 c2 c3 c4 vcc out 0 sacpa_combiner kpp={kpp}
vout out load 0
rload load 0 50

* splitter from the driver collector
* The series R and C at each base and cdrv at the collector stand in for the transistors.
* Bias nodes are grounded here because the bias block's own cmim holds them at RF ground.
idrv 0 d0 dc 0 ac 1
vsrc d0 drv 0
cdrv drv 0 {cdrv}
vdrv drv split 0
xsplitter split vcc b1 b2 b3 b4 0 0 0 0 0 sacpa_splitter kpp={kpp}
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

* input match into a driver base stand-in
vin src 0 dc 0 ac 1
rsrc src x0 50
vrfin x0 rfin 0
xmatch rfin base 0 0 sacpa_match
rdin base xdin {rdin}
cdin xdin 0 {cdin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 60G 180G
wrdata passives_combiner.dat v(c1) v(c2) v(c3) v(c4) i(vc1) i(vc2) i(vc3) i(vc4) v(out) i(vout)
wrdata passives_splitter.dat v(drv) i(vsrc) v(split) i(vdrv) v(b1) v(b2) v(b3) v(b4) i(vb1) i(vb2) i(vb3) i(vb4)
wrdata passives_match.dat v(rfin) i(vrfin)
.endc

.end
