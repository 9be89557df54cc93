rectifier bench
* ------------------------------------------------------------------
* rectifier.sp   output slope and pump-node DC under RF
* ------------------------------------------------------------------
*
* post: python3 -m ribbon_tally.measure.rectifier --cycles 360 -25 -35

* The rectified current is four to six decades below the displacement
* current, and default tolerances give a slope of the wrong sign.
.options reltol=1e-5 abstol=1e-16 chgtol=1e-18

* KLU factors the extracted R+C netlist four times faster than the
* default sparse solver, whose fill-in grows with the vss mesh.
.options klu

* ------------------------------------------------------------------
* Drive and bias
* ------------------------------------------------------------------

* The EMF is the peak open-circuit amplitude of the 50 ohm source for the
* available power P, sqrt(8 * 50 ohm * 1 mW * 10^(P/10)).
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

* wrdata writes numdgt digits, and the default nine leave the time of
* the shortest steps near the end of a run with too few digits.
set numdgt=12

save v(out) v(xdut.x1.pump) v(xdut.x10.pump) v(xdut.s9)

* Each run is 360 RF cycles from the discharged state. Without tmax,
* ngspice caps the step at tstep, so both are a fiftieth of the period.
* -25 dBm
tran 22.2222p 400n 0 22.2222p
let output = v(out)
let pump1 = v(xdut.x1.pump)
let pump10 = v(xdut.x10.pump) - v(xdut.s9)
wrdata rectifier_m25dbm.txt output pump1 pump10
rusage time

* -35 dBm
alter vrf sin = [ 0 11.2468m 900meg ]
tran 22.2222p 400n 0 22.2222p
let output = v(out)
let pump1 = v(xdut.x1.pump)
let pump10 = v(xdut.x10.pump) - v(xdut.s9)
wrdata rectifier_m35dbm.txt output pump1 pump10
rusage time
.endc

.end
