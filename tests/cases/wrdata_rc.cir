* RC low-pass with its pole at 1 GHz, written out by wrdata for the reader tests
* Writes wrdata_tran.txt and wrdata_ac.txt, which are committed as they came out:
*   cd build && ngspice -b ../tests/cases/wrdata_rc.cir && cp wrdata_*.txt ../tests/cases/
v1 in 0 dc 0 ac 1 sin(0 1 1g)
r1 in out 1k
c1 out 0 159.155f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2n 0 10p
wrdata wrdata_tran.txt v(in) v(out) i(v1)
ac dec 2 1e8 1e10
wrdata wrdata_ac.txt v(out) i(v1)
.endc
.end
