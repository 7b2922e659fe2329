kiln_opamp common-mode rejection
* ------------------------------------------------------------------
* cmrr.sp   differential against common-mode gain, open loop
* ------------------------------------------------------------------

.param rload=10k cload=10p

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* inputs about the common mode CM, each drive set in the control block
VCM   cm 0 dc 0.9 ac 1
VDIF  inp cm dc 0 ac 0
XDUT  vdd 0 inp inn out ibias kiln_opamp

* DC servo to CM, so INN follows CM above the servo pole
RFB   out inn 1G
CFB   inn cm 1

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
* A Newton start from the nodesets can end on a state outside the rails;
* gmin stepping from the same start then finds the amplifier's own state,
* and a second miss fails the run.
let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05)
if outside
  echo "cmrr: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05)
  if outside
    echo "cmrr: the operating point stays outside the rails"
    quit 1
  end
end

* common-mode gain, both inputs driven
ac dec 20 100 100k
meas ac cm_1k find vdb(out) at=1k
set cm_db = "$&cm_1k"

* differential gain, INP alone driven, INN held by the servo
alter @vcm[acmag] = 0
alter @vdif[acmag] = 1
ac dec 20 100 100k
meas ac dm_1k find vdb(out) at=1k
let cmrr_db = dm_1k - $cm_db
print cmrr_db
.endc

.end
