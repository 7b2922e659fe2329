kiln_opamp power-up as a follower
* ------------------------------------------------------------------
* startup.sp   power-up from 0 V, settling and ripple
* ------------------------------------------------------------------

* The ramp and the judged window come from kilnsize size: the window
* opens a floor after a few of the servo node's slews from 0 V to its
* level (C_S against I_Q/k), at the slowest corner.
.include "$ROOT/build/opamp/nodesets/window.sp"

* supply ramps from 0 V, every node starts at 0 V
VDD   vdd 0 pwl(0 0 {ramp} {vdd})
IBIAS vdd ibias 10u

* follower at mid-rail, no load
VINP  inp 0 0.9
XDUT  vdd 0 inp out out ibias kiln_opamp

.control
* The step stays at 20 ns. With the step free to grow to 1 us, trap rang
* by up to 0.9 mV on a sound cell, and gear hid the oscillation of a servo
* with a tenth of its C_S that both methods show at a 2 ns step.
tran 20n $&run_stop uic

* A servo that rings or oscillates leaves a ripple on OUT after the
* supply has settled.
meas tran out_max max v(out) from=$&window_start to=$&window_stop
meas tran out_min min v(out) from=$&window_start to=$&window_stop
meas tran out_end find v(out) at=$&window_stop
let ripple_uv = 1e6 * (out_max - out_min)
let settled_mv = 1e3 * (out_end - 0.9)
print ripple_uv settled_mv
.endc

.end
