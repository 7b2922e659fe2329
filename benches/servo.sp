kiln_opamp servo loop gain
* ------------------------------------------------------------------
* servo.sp   servo loop broken at the gates it drives
* ------------------------------------------------------------------

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* follower at mid-rail; the cell variant has the servo loop broken by a
* large inductor, with the test signal fed through a large capacitor
VINP  inp 0 0.9
VINJ  inj 0 dc 0 ac 1
XDUT  vdd 0 inp out out ibias inj kiln_opamp_servo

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
let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05)
if outside
  echo "servo: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05)
  if outside
    echo "servo: the operating point stays outside the rails"
    quit 1
  end
end
ac dec 20 10 1g
let loop = -v(xdut.sv)/v(xdut.svg)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 > measures.txt
meas ac phase_unity find loop_phase when loop_db=0 >> measures.txt
let servo_ugf_mhz = unity_hz/1e6
let servo_pm_deg = 180 + phase_unity
print servo_ugf_mhz servo_pm_deg
.endc

.end
