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

* Starting point of the DC solution: the operating point that kilnsize
* size predicts at tt. From all zeros Newton fails on this cell, and gmin
* stepping can end at a state outside the rails (Y near 200 V through the
* resistors' substrate model).
.include "$ROOT/build/opamp/nodesets/tt.sp"

.control
op
* A Newton start from the nodesets can end on a state outside the rails
* (Y near 200 V through the resistors' substrate model, seen once in 120
* offset samples at ff_cold). Gmin stepping from the same start then
* finds the amplifier's own state; a second miss fails the run.
let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05) or (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05)
if outside
  echo "op: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05) or (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05)
  if outside
    echo "op: the operating point stays outside the rails"
    quit 1
  end
end
* Device currents need the schematic's instance names, so this bench serves
* kilnsize check only.
let vf_v = v(xdut.x) - v(xdut.y)
let iq_ua = 1e6 * abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[id])
let itail_ua = 1e6 * abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id])
let vos_sys_mv = 1e3 * (v(out) - v(inp))
print vf_v iq_ua itail_ua vos_sys_mv
.endc

.end
