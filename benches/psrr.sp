kiln_opamp supply rejection
* ------------------------------------------------------------------
* psrr.sp   rejection of VDD ripple as a follower
* ------------------------------------------------------------------

.param rload=10k cload=10p

* supply with its ripple, and bias
VDD   vdd 0 dc {vdd} ac 1
IBIAS vdd ibias 10u

* unity-gain follower at 0.9 V with the specification's load
VINP  inp 0 dc 0.9 ac 0
XDUT  vdd 0 inp out out ibias kiln_opamp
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
let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05) or (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05)
if outside
  echo "psrr: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05) or (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05)
  if outside
    echo "psrr: the operating point stays outside the rails"
    quit 1
  end
end

* Output ripple of the follower against the supply's. The rejection is
* positive where the output moves less than VDD.
ac dec 20 100 100k
let ripple = db(v(out)/v(vdd))
meas ac ripple_1k find ripple at=1k
let psrr_db = -ripple_1k
print psrr_db
.endc

.end
