rectifier coupling bench
* ------------------------------------------------------------------
* rectifier_coupling.sp   RF shares and node capacitance, small signal
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Drive and bias
* ------------------------------------------------------------------

vrf     source  0   dc 0 ac 1
rrf     source  rf  50
vbias   vb      0   0.25
vdchg   dchg    0   0
ven     en      0   {vdd}

* Test currents for the node capacitances, off during the RF run
iout    0   out           dc 0 ac 0
ipump   0   xdut.x5.pump  dc 0 ac 0

xdut rf out dchg vb en 0 rectifier

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------

.control
set num_threads=1

* Shares of the source EMF at the pin and the pump nodes, and of the
* pump swing at each gate
ac lin 1 900meg 900meg
let pin_share_pct    = 100 * abs(v(rf))
let pump1_share_pct  = 100 * abs(v(xdut.x1.pump))
let pump10_share_pct = 100 * abs(v(xdut.x10.pump))
let gate1_share_pct  = 100 * abs(v(xdut.x1.gd) / v(xdut.x1.pump))
let gate10_share_pct = 100 * abs(v(xdut.x10.gd) / v(xdut.x10.pump))
let leak1_share_pct  = 100 * abs(v(xdut.x1.gs) / v(xdut.x1.pump))
let leak10_share_pct = 100 * abs(v(xdut.x10.gs) / v(xdut.x10.pump))
print pin_share_pct pump1_share_pct pump10_share_pct
print gate1_share_pct gate10_share_pct leak1_share_pct leak10_share_pct

* At 100 MHz the hold and pump nodes are capacitive: the devices'
* conductance in weak inversion is below 1 uS, against 0.13 mS of 200 fF.
alter vrf ac=0
alter iout ac=1
ac lin 1 100meg 100meg
let output_ff = 1e15 / (2 * pi * 100e6 * abs(v(out)))
print output_ff

alter iout ac=0
alter ipump ac=1
ac lin 1 100meg 100meg
let pump_ff = 1e15 / (2 * pi * 100e6 * abs(v(xdut.x5.pump)))
print pump_ff
.endc

.end
