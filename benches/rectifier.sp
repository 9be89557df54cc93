rectifier bench
* ------------------------------------------------------------------
* rectifier.sp   output slope, gate swings and pump DC under RF
* ------------------------------------------------------------------
*
* post: python3 -m ribbon_tally.measure.rectifier --cycles 240 -25 -35

* The rectified current is four to six decades below the displacement
* current, and default tolerances give a slope of the wrong sign.
.options reltol=1e-5 abstol=1e-16 chgtol=1e-18

* The output moves by only about 100 uV in a run. Set vntol to 1 nV,
* because at the default 1 uV the solver's error on that curve sets the
* fitted decay rate.
.options vntol=1e-9

* KLU factors the extracted R+C netlist four times faster than the
* default sparse solver, whose fill-in grows with the vss mesh.
.options klu

* ------------------------------------------------------------------
* Drive and bias
* ------------------------------------------------------------------

* The EMF is the peak open-circuit amplitude of the 50 ohm source for the
* available power P, sqrt(8 * 50 ohm * 1 mW * 10^(P/10)).
.param power_dbm = -25
.param emf       = {sqrt(8 * 50 * 1e-3 * pwr(10, power_dbm / 10))}

vrf       source  0   sin(0 {emf} 900meg)
rrf       source  rf  50
vdchg     dchg    0   0
vsupply   vdd     0   {vdd}
vmiddle   middle  0   {vdd / 2}
vburst    burst   0   0

* The comparator's current outputs and the boost line sit at mid-supply,
* the bias's fast branch is off, and the rectifier is enabled, its gate
* reset switches open.
xbias vdd 0 vb middle middle middle middle burst 0 bias
xdut  rf out dchg vb vdd 0 rectifier

* The bias also has a zero-current operating point, so every operating
* point starts from its live one. These tt levels reach the live point at
* ss_cold and ff_hot as well.
.nodeset v(xbias.pg)=1.14 v(xbias.ng)=0.31 v(xbias.rs)=0.066 v(xbias.kick)=0.067 v(vb)=0.21

* ------------------------------------------------------------------
* Warm start
* ------------------------------------------------------------------

* The pump nodes take microseconds to settle from the discharged state,
* longer than a run. They start at the model's level for the corner,
* chosen by vdd, and for power_dbm, while the hold nodes start discharged.
.include rectifier_warm_start.spice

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

* pg sits 0.53 V to 0.82 V below vdd at the bias's live point at the three
* corners, and near vdd at its zero-current point. A run that starts there
* stops before it writes its waveform, so no row reads an unbiased rectifier.

* Each run is 240 RF cycles. Without tmax, ngspice caps the step at
* tstep, so both are a fiftieth of the period.
* -25 dBm
if warm_known = 0
  echo Error: the warm start holds no pump levels for this vdd and power
  quit
end
save v(out) v(xdut.x1.pump) v(xdut.x1.gd) v(xdut.s1) v(xdut.x10.pump) v(xdut.x10.gd) v(xdut.s9) v(vb) v(vdd) v(xbias.pg)
tran 22.2222p 266.7n 0 22.2222p
let bias_vb_m25dbm_mv       = 1e3 * v(vb)[0]
let bias_headroom_m25dbm_mv = 1e3 * (v(vdd)[0] - v(xbias.pg)[0])
print bias_vb_m25dbm_mv bias_headroom_m25dbm_mv
if bias_headroom_m25dbm_mv < 300
  echo Error: the bias started at its zero-current point and pg lies within 300 mV of vdd
  quit
end
let output = v(out)
let pump1  = v(xdut.x1.pump)
let gate1  = v(xdut.x1.gd)
let hold1  = v(xdut.s1)
let pump10 = v(xdut.x10.pump)
let gate10 = v(xdut.x10.gd)
let hold9  = v(xdut.s9)
wrdata rectifier_m25dbm.txt output pump1 gate1 hold1 pump10 gate10 hold9
rusage time

* -35 dBm
* reset reads the circuit again with the new power and its warm start,
* and forgets the save list.
alterparam power_dbm = -35
reset
if warm_known = 0
  echo Error: the warm start holds no pump levels for this vdd and power
  quit
end
save v(out) v(xdut.x1.pump) v(xdut.x1.gd) v(xdut.s1) v(xdut.x10.pump) v(xdut.x10.gd) v(xdut.s9) v(vb) v(vdd) v(xbias.pg)
tran 22.2222p 266.7n 0 22.2222p
let bias_vb_m35dbm_mv       = 1e3 * v(vb)[0]
let bias_headroom_m35dbm_mv = 1e3 * (v(vdd)[0] - v(xbias.pg)[0])
print bias_vb_m35dbm_mv bias_headroom_m35dbm_mv
if bias_headroom_m35dbm_mv < 300
  echo Error: the bias started at its zero-current point and pg lies within 300 mV of vdd
  quit
end
let output = v(out)
let pump1  = v(xdut.x1.pump)
let gate1  = v(xdut.x1.gd)
let hold1  = v(xdut.s1)
let pump10 = v(xdut.x10.pump)
let gate10 = v(xdut.x10.gd)
let hold9  = v(xdut.s9)
wrdata rectifier_m35dbm.txt output pump1 gate1 hold1 pump10 gate10 hold9
rusage time
.endc

.end
