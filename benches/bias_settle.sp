bias settled operating point bench
* ------------------------------------------------------------------
* bias_settle.sp   bias operating point reached by settling
* ------------------------------------------------------------------
*
* command: python3 -m ribbon_tally.measure.bias dc, when no operating
* point converges at either gmin
*
* The command puts the corner's header and the probed cell ahead of this
* deck. Node xdut.probe_NAME carries, as volts, the amperes through the
* series sources of one group of devices inside the cell.

* Tolerances of the operating-point bench
.options abstol=1e-16 reltol=1e-6 vntol=1e-9 gmin=1e-14

* ------------------------------------------------------------------
* Supply and ports
* ------------------------------------------------------------------

* The supply rises over 10 us from nil, where the only solution is the
* dead state, and holds. Burst rises at 2 ms for the boost figure, and at
* 2.3 ms burst falls and fast rises for the fast branch's figures. The
* outputs follow half the supply, as the operating-point bench holds them.
vvdd     vdd      0   pwl(0 0 10u {vdd})
efirst   i_first  0   vdd  0  0.5
ecs      i_cs     0   vdd  0  0.5
einv     i_inv    0   vdd  0  0.5
eboost   i_boost  0   vdd  0  0.5
vburst   burst    0   pwl(0 0 2m 0 2.01m {vdd} 2.3m {vdd} 2.31m 0)
vfast    fast     0   pwl(0 0 2.3m 0 2.31m {vdd})

xdut vdd 0 vb i_first i_cs i_inv i_boost burst fast bias

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------

.control
set num_threads=1

* The core settles a few hundred microseconds after the ramp at ss_cold,
* so standby is read at 1.99 ms, the boost at 2.2 ms and the fast branch
* at 2.99 ms. When fast rises, vb on the extracted cell at tt still sits
* 0.38 mV over its level 0.19 ms later and 0.01 mV over it 0.5 ms later.
* The breakpoint bounds the count of time steps, and a run halted by it
* lacks its measures, which the command refuses.
stop after 20000
tran 100n 3m 0 2u
meas tran at_iref         find v(xdut.probe_iref)       at=1.99m
meas tran at_pair         find v(xdut.probe_pair)       at=1.99m
meas tran at_first        find i(efirst)                at=1.99m
meas tran at_cs           find i(ecs)                   at=1.99m
meas tran at_inv          find i(einv)                  at=1.99m
meas tran at_standby      find i(eboost)                at=1.99m
meas tran at_replica      find v(xdut.probe_replica)    at=1.99m
meas tran at_vb           find v(vb)                    at=1.99m
meas tran at_supply       find i(vvdd)                  at=1.99m
meas tran at_vdd          find v(vdd)                   at=1.99m
meas tran at_injector     find v(xdut.probe_injector)   at=1.99m
meas tran at_chain        find v(xdut.probe_chain)      at=1.99m
meas tran at_boost        find i(eboost)                at=2.2m
meas tran at_fast_vb      find v(vb)                    at=2.99m
meas tran at_fast_replica find v(xdut.probe_replica)    at=2.99m
meas tran at_fast         find v(xdut.probe_fast)       at=2.99m
let iref_na          = at_iref * 1e9
let ipair_na         = at_pair * 1e9
let i_first_na       = at_first * 1e9
let i_cs_na          = at_cs * 1e9
let i_inv_na         = at_inv * 1e9
let boost_standby_na = -at_standby * 1e9
let ireplica_na      = at_replica * 1e9
let vb_mv            = at_vb * 1e3
let supply_na        = -at_supply * 1e9
let power_nw         = at_vdd * (supply_na - i_first_na - i_cs_na - i_inv_na)
let startup_pa       = (at_injector + at_chain) * 1e12
let i_boost_na       = -at_boost * 1e9
let fast_vb_shift_mv = (at_fast_vb - at_vb) * 1e3
let fast_current_na  = (at_fast_replica + at_fast) * 1e9
print iref_na ipair_na i_first_na i_cs_na i_inv_na boost_standby_na ireplica_na vb_mv supply_na power_nw startup_pa
print i_boost_na
print fast_vb_shift_mv fast_current_na
.endc

.end
