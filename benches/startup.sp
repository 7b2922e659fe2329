kiln_opamp power-up as a follower
* ------------------------------------------------------------------
* startup.sp   power-up from 0 V, settling and ripple
* ------------------------------------------------------------------

* supply ramps from 0 V in 2 us, every node starts at 0 V
VDD   vdd 0 pwl(0 0 2u {vdd})
IBIAS vdd ibias 10u

* follower at mid-rail, no load
VINP  inp 0 0.9
XDUT  vdd 0 inp out out ibias kiln_opamp

.control
tran 20n 100u uic

* A servo that rings or oscillates leaves a ripple on OUT long after the
* supply has settled.
meas tran out_max max v(out) from=60u to=100u
meas tran out_min min v(out) from=60u to=100u
meas tran out_end find v(out) at=100u
let ripple_uv = 1e6 * (out_max - out_min)
let settled_mv = 1e3 * (out_end - 0.9)
print ripple_uv settled_mv
.endc

.end
