kiln_opamp input noise
* ------------------------------------------------------------------
* noise.sp   input-referred voltage noise density as a follower
* ------------------------------------------------------------------

.param rload=10k cload=10p

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* unity-gain follower at 0.9 V with the specification's load
VINP  inp 0 dc 0.9 ac 1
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
  echo "noise: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05) or (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05)
  if outside
    echo "noise: the operating point stays outside the rails"
    quit 1
  end
end

* KLU refuses noise analysis, so this one analysis goes back to SPARSE
option sparse

* Output noise over the gain from INP, so the follower's own roll-off
* near GBW does not enter the figure. Meas does not read a noise plot, so
* the middle of three points about 1 MHz is taken.
noise v(out) vinp lin 3 0.99meg 1.01meg
setplot noise1
let f_mid = frequency[1]
if abs(f_mid - 1e6) > 1
  echo "noise: the middle point lies at $&f_mid Hz"
  quit 1
end
let en_nv = inoise_spectrum[1] * 1e9
print en_nv
.endc

.end
