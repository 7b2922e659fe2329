kiln_opamp operating point as a follower
* ------------------------------------------------------------------
* op.sp   battery, quiescent current and systematic offset
* ------------------------------------------------------------------

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* follower at mid-rail, no load
VINP  inp 0 0.9
XDUT  vdd 0 inp out out ibias kiln_opamp

.control
op
* Device currents need the schematic's instance names, so this bench serves
* kilnsize check only.
let vf_v = v(xdut.x) - v(xdut.y)
let iq_ua = 1e6 * abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[id])
let itail_ua = 1e6 * abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id])
let vos_sys_mv = 1e3 * (v(out) - v(inp))
print vf_v iq_ua itail_ua vos_sys_mv
.endc

.end
