* ------------------------------------------------------------------
* rectifier_warm_start.spice   pump levels that start each RF run
* ------------------------------------------------------------------
*
* Written by make warm-start (python -m ribbon_tally.model.warm_start)
* from the kit law, the extracted coupling and the sign-off corners.
* Do not edit by hand.
*
* Each pump node starts where M1's averaged current into it equals M2's
* out of it with every output discharged, at the V_b that the bias's
* replica gives at the corner when fed 0.5 nA PTAT at tt, read from the
* kit's own replica sweep. Both devices scale alike with V_b, so the
* levels do not depend on it. The model holds no rectified gate offset,
* so the gates keep their operating point at V_b and take no .ic. Without
* their own .ic the operating point would lift the hold nodes to the pump
* level, so they start at 0 V.
*
* case  corner    vdd (V)  law       V_b (mV)  power (dBm)  pump, stage 1 (mV)  pump, stage 10 (mV)
* 1     tt        1.80     tt        210.5     -25          1.1552              1.1552
* 2     tt        1.80     tt        210.5     -35          0.1247              0.1247
* 3     ss_cold   1.62     ss_cold   368.3     -25          1.4011              1.4011
* 4     ss_cold   1.62     ss_cold   368.3     -35          0.1582              0.1582
* 5     ff_hot    1.98     ff_hot    77.9      -25          0.9527              0.9527
* 6     ff_hot    1.98     ff_hot    77.9      -35          0.1006              0.1006

* ------------------------------------------------------------------
* Corner and power of the run
* ------------------------------------------------------------------

.param warm_corner = {abs(vdd - 1.8) < 0.005 ? 1 : abs(vdd - 1.62) < 0.005 ? 2 : abs(vdd - 1.98) < 0.005 ? 3 : 0}
.param warm_power  = {abs(power_dbm - (-25)) < 0.005 ? 1 : abs(power_dbm - (-35)) < 0.005 ? 2 : 0}
.param warm_case   = {warm_corner > 0 && warm_power > 0 ? 2 * (warm_corner - 1) + warm_power : 0}
.csparam warm_known = {warm_case > 0 ? 1 : 0}

* ------------------------------------------------------------------
* Pump levels (V), by case
* ------------------------------------------------------------------

.param warm_pump1  = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}
.param warm_pump2  = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}
.param warm_pump3  = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}
.param warm_pump4  = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}
.param warm_pump5  = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}
.param warm_pump6  = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}
.param warm_pump7  = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}
.param warm_pump8  = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}
.param warm_pump9  = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}
.param warm_pump10 = {warm_case == 1 ? 1.155167e-03 : warm_case == 2 ? 1.247222e-04 : warm_case == 3 ? 1.401064e-03 : warm_case == 4 ? 1.581617e-04 : warm_case == 5 ? 9.526527e-04 : warm_case == 6 ? 1.005940e-04 : 0}

.ic v(xdut.x1.pump)      = {warm_pump1}
.ic v(xdut.x2.pump)      = {warm_pump2}
.ic v(xdut.x3.pump)      = {warm_pump3}
.ic v(xdut.x4.pump)      = {warm_pump4}
.ic v(xdut.x5.pump)      = {warm_pump5}
.ic v(xdut.x6.pump)      = {warm_pump6}
.ic v(xdut.x7.pump)      = {warm_pump7}
.ic v(xdut.x8.pump)      = {warm_pump8}
.ic v(xdut.x9.pump)      = {warm_pump9}
.ic v(xdut.x10.pump)     = {warm_pump10}

* hold nodes discharged
.ic v(xdut.s1)           = 0
.ic v(xdut.s2)           = 0
.ic v(xdut.s3)           = 0
.ic v(xdut.s4)           = 0
.ic v(xdut.s5)           = 0
.ic v(xdut.s6)           = 0
.ic v(xdut.s7)           = 0
.ic v(xdut.s8)           = 0
.ic v(xdut.s9)           = 0
.ic v(out)               = 0
