rectifier power-up bench
* ------------------------------------------------------------------
* rectifier_powerup.sp   gate levels after a supply ramp from 0 V
* ------------------------------------------------------------------
*
* post: python3 -m ribbon_tally.measure.powerup

* The gates sit on femtosiemens paths, and ngspice's default gmin of 1 pS
* across every junction would hold them where the chip does not, so the
* transients run at 1e-30. The operating point converges only at the
* default, which moves the bias's reference by about 0.6 mV of vb. At
* ff_hot it also fails at reltol 1e-6 and falls back to a transient that
* stops short of the live state, so it runs at 1e-4, and the ramp at 1e-6.
.options abstol=1e-16 reltol=1e-4 vntol=1e-9

* KLU stalls on the extracted vss mesh once the step grows past a few
* nanoseconds, while Sparse runs the same netlist.
.options sparse

* ------------------------------------------------------------------
* Supply, enable and ports
* ------------------------------------------------------------------

* The supply rises from nil to the corner's vdd over the ramp and then
* holds. As the top cell drives them, the bias's fast branch runs until
* 200 us after the ramp and en rises 950 us after it. The post reads the
* gates 1 ms after the ramp. The dc values of the supply and the enable
* serve the operating point, the enabled detector without RF.
.param ramp     = 10u
.param fast_end = {ramp + 200u}
.param enable   = {ramp + 950u}
.csparam run_end = {ramp + 2.01m}
vvdd     vdd      0   dc {vdd} pwl(0 0 {ramp} {vdd})
vfast    speed    0   dc 0 pwl(0 1 {fast_end} 1 {fast_end + 10n} 0)
venable  control  0   dc 1 pwl(0 0 {enable} 0 {enable + 10n} 1)

* The top cell holds the rectifier discharged and its gates reset while en
* is low, so dchg is the complement of en, all at the supply's level.
bfast    fast     0   v = v(vdd) * v(speed)
ben      en       0   v = v(vdd) * v(control)
bdchg    dchg     0   v = v(vdd) * (1 - v(control))

* The bias outputs follow half the supply, as its own power-up bench holds
* them, and the RF source is off in the transient. Its ac value gives the
* swing that RF leaves on vb.
efirst   i_first  0   vdd  0  0.5
ecs      i_cs     0   vdd  0  0.5
einv     i_inv    0   vdd  0  0.5
eboost   i_boost  0   vdd  0  0.5
vburst   burst    0   0
vrf      source   0   dc 0 ac 1
rrf      source   rf  50

xbias vdd 0 vb i_first i_cs i_inv i_boost burst fast bias
xdut  rf out dchg vb en 0 rectifier

* The bias also has a zero-current operating point, so the reference
* operating point starts from its live one.
.nodeset v(xbias.pg)=1.14 v(xbias.ng)=0.31 v(xbias.rs)=0.066 v(xbias.kick)=0.067 v(vb)=0.21

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Operating point, with the anodes of the gates read
op
let vb        = v(vb)
let headroom  = v(vdd) - v(xbias.pg)
let pump1     = v(xdut.x1.pump)
let pump10    = v(xdut.x10.pump)
let input10   = v(xdut.s9)
wrdata rectifier_powerup_op.txt vb headroom pump1 pump10 input10

* RF on vb, per volt of source EMF at 900 MHz
ac lin 1 900meg 900meg
let vb_share = abs(v(vb))
wrdata rectifier_powerup_vb.txt vb_share

* Ramp from every node at nil. ngspice parses ITL5 and ignores it, so only
* a breakpoint bounds the count of time steps, and the post refuses a run
* that stops short of its end. The run goes on to 2 ms after the ramp,
* where vb has settled. No DC current flows through the gates'
* pseudo-resistors at the operating point, so vb there is each gate's
* level, at gmin 1e-30, which the operating point above cannot reach.
option gmin=1e-30
option reltol=1e-6
stop after 40000
save v(vdd) v(en) v(vb) v(xdut.x1.gd) v(xdut.x1.gs) v(xdut.x10.gd) v(xdut.x10.gs) v(xdut.x1.pump) v(xdut.x10.pump) v(xdut.s9)
tran 100n $&run_end 0 2u uic
let supply    = v(vdd)
let enable    = v(en)
let vb        = v(vb)
let gate_d1   = v(xdut.x1.gd)
let gate_s1   = v(xdut.x1.gs)
let gate_d10  = v(xdut.x10.gd)
let gate_s10  = v(xdut.x10.gs)
let pump1     = v(xdut.x1.pump)
let pump10    = v(xdut.x10.pump)
let input10   = v(xdut.s9)
wrdata rectifier_powerup.txt supply enable vb gate_d1 gate_s1 gate_d10 gate_s10 pump1 pump10 input10
rusage time
.endc

.end
