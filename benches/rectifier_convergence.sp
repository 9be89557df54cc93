rectifier convergence bench
* ------------------------------------------------------------------
* rectifier_convergence.sp   rectifier bench with tightened steps
* ------------------------------------------------------------------
*
* post: python3 -m ribbon_tally.measure.rectifier --convergence --cycles 240 -25 -35

.options reltol=1e-5 abstol=1e-16 chgtol=1e-18 vntol=1e-9

* KLU factors the extracted R+C netlist four times faster than the
* default sparse solver, whose fill-in grows with the vss mesh.
.options klu

* ------------------------------------------------------------------
* Drive and bias
* ------------------------------------------------------------------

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

.include rectifier_warm_start.spice

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* pg sits 0.53 V to 0.82 V below vdd at the bias's live point at the three
* corners, and near vdd at its zero-current point. A run that starts there
* stops before it writes its waveform, so no row reads an unbiased rectifier.

* -25 dBm, normal, as in the rectifier bench
if warm_known = 0
  echo Error: the warm start holds no pump levels for this vdd and power
  quit
end
save v(out) v(xdut.x1.pump) v(xdut.x1.gd) v(xdut.s1) v(xdut.x10.pump) v(xdut.x10.gd) v(xdut.s9) v(vb) v(vdd) v(xbias.pg)
tran 22.2222p 266.7n 0 22.2222p
let bias_vb_m25dbm_normal_mv       = 1e3 * v(vb)[0]
let bias_headroom_m25dbm_normal_mv = 1e3 * (v(vdd)[0] - v(xbias.pg)[0])
print bias_vb_m25dbm_normal_mv bias_headroom_m25dbm_normal_mv
if bias_headroom_m25dbm_normal_mv < 300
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
wrdata rectifier_m25dbm_normal.txt output pump1 gate1 hold1 pump10 gate10 hold9
rusage time

* -25 dBm, reltol, vntol and maximum step halved
option reltol=5e-6 vntol=5e-10
tran 11.1111p 266.7n 0 11.1111p
let bias_vb_m25dbm_tight_mv       = 1e3 * v(vb)[0]
let bias_headroom_m25dbm_tight_mv = 1e3 * (v(vdd)[0] - v(xbias.pg)[0])
print bias_vb_m25dbm_tight_mv bias_headroom_m25dbm_tight_mv
if bias_headroom_m25dbm_tight_mv < 300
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
wrdata rectifier_m25dbm_tight.txt output pump1 gate1 hold1 pump10 gate10 hold9
rusage time

* -35 dBm, normal
* reset reads the circuit again with the new power and its warm start,
* restores the deck's reltol and vntol and forgets the save list.
alterparam power_dbm = -35
reset
if warm_known = 0
  echo Error: the warm start holds no pump levels for this vdd and power
  quit
end
save v(out) v(xdut.x1.pump) v(xdut.x1.gd) v(xdut.s1) v(xdut.x10.pump) v(xdut.x10.gd) v(xdut.s9) v(vb) v(vdd) v(xbias.pg)
tran 22.2222p 266.7n 0 22.2222p
let bias_vb_m35dbm_normal_mv       = 1e3 * v(vb)[0]
let bias_headroom_m35dbm_normal_mv = 1e3 * (v(vdd)[0] - v(xbias.pg)[0])
print bias_vb_m35dbm_normal_mv bias_headroom_m35dbm_normal_mv
if bias_headroom_m35dbm_normal_mv < 300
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
wrdata rectifier_m35dbm_normal.txt output pump1 gate1 hold1 pump10 gate10 hold9
rusage time

* -35 dBm, reltol, vntol and maximum step halved
option reltol=5e-6 vntol=5e-10
tran 11.1111p 266.7n 0 11.1111p
let bias_vb_m35dbm_tight_mv       = 1e3 * v(vb)[0]
let bias_headroom_m35dbm_tight_mv = 1e3 * (v(vdd)[0] - v(xbias.pg)[0])
print bias_vb_m35dbm_tight_mv bias_headroom_m35dbm_tight_mv
if bias_headroom_m35dbm_tight_mv < 300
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
wrdata rectifier_m35dbm_tight.txt output pump1 gate1 hold1 pump10 gate10 hold9
rusage time
.endc

.end
