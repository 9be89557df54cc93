rectifier convergence bench
* ------------------------------------------------------------------
* rectifier_convergence.sp   slope at -25 dBm with tightened steps
* ------------------------------------------------------------------
*
* post: python3 -m ribbon_tally.measure.rectifier --convergence --cycles 360 -25

.options reltol=1e-5 abstol=1e-16 chgtol=1e-18

* KLU factors the extracted R+C netlist four times faster than the
* default sparse solver, whose fill-in grows with the vss mesh.
.options klu

* ------------------------------------------------------------------
* Drive and bias
* ------------------------------------------------------------------

vrf     source  0   sin(0 35.5656m 900meg)
rrf     source  rf  50
vbias   vb      0   0.25
vdchg   dchg    0   0

xdut rf out dchg vb 0 rectifier

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

save v(out) v(xdut.x1.pump) v(xdut.x10.pump) v(xdut.s9)

* normal, as in the rectifier bench
tran 22.2222p 400n 0 22.2222p
let output = v(out)
let pump1 = v(xdut.x1.pump)
let pump10 = v(xdut.x10.pump) - v(xdut.s9)
wrdata rectifier_m25dbm_normal.txt output pump1 pump10
rusage time

* reltol and maximum step halved
option reltol=5e-6
tran 11.1111p 400n 0 11.1111p
let output = v(out)
let pump1 = v(xdut.x1.pump)
let pump10 = v(xdut.x10.pump) - v(xdut.s9)
wrdata rectifier_m25dbm_tight.txt output pump1 pump10
rusage time
.endc

.end
