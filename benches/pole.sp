kiln_opamp second pole of the open-loop gain
* ------------------------------------------------------------------
* pole.sp   second pole and pole split of the open loop
* ------------------------------------------------------------------

.param rload=10k cload=10p

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* amplifier, AC drive on INP, DC servo as in ol.sp
VINP  inp 0 dc 0.9 ac 1
XDUT  vdd 0 inp inn out ibias kiln_opamp
RFB   out inn 1G
CFB   inn 0 1

* load
RL    out mid {rload}
VMID  mid 0 0.9
CL    out 0 {cload}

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
  echo "pole: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05)
  if outside
    echo "pole: the operating point stays outside the rails"
    quit 1
  end
end
ac dec 100 1 1g
let loop = v(out)/v(inp)
let gain = db(loop)
let phase = 180/pi*cph(loop)

* With one dominant pole far below, the phase of the loop has fallen by
* 135 deg at the second pole, and sigma = f2/f0.
meas ac unity_hz when gain=0 > measures.txt
meas ac f2_hz when phase=-135 >> measures.txt
let f2_mhz = f2_hz/1e6
let sigma = f2_hz/unity_hz
print f2_mhz sigma
.endc

.end
