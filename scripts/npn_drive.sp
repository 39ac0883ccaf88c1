* One npn13G2 driven hard at 60 GHz through a 650 ohm ballast (the time-step study of scripts/npn_study.py)
.param vs=0.5 f0=60e9 vbb=0.95 ballast=650

XQ cq bq 0 0 npn13G2 Nx=10
VIB b bq 0
VIC c cq 0

VCC vcc 0 0.945
LCH vcc c 1n
CDC c o 2p
RL o 0 20

* DC feed through the ballast, RF through a bypass from a 5 ohm source
VB vbb 0 {vbb}
RBAL vbb b {ballast}
CBY b bx 2p
RS src bx 5
BSRC src 0 v = {vs}*min(time/(20/f0), 1)*sin(6.283185307179586*f0*time)

.save v(b) v(c) v(o) i(vib) i(vic) @q.xq.qnpn13g2[ib] v(xq.t)
.end
