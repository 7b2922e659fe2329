kiln_opamp input offset
* ------------------------------------------------------------------
* offset.sp   input offset voltage as a follower
* ------------------------------------------------------------------

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* unity-gain follower at 0.9 V
VINP  inp 0 0.9
XDUT  vdd 0 inp out out ibias kiln_opamp

* Starting point of the DC solution: the operating point that kilnsize
* size predicts at tt. From all zeros Newton fails on this cell, and gmin
* stepping can end at a state outside the rails (Y near 200 V through the
* resistors' substrate model).
.include "$ROOT/build/opamp/nodesets/tt.sp"

* length of a power-up transient that has settled, from kilnsize size
.include "$ROOT/build/opamp/nodesets/window.sp"

* The default tolerance leaves about 0.5 mV of error on OUT
.option reltol=1e-6

.control
op
* A start that is not the corner's own can end on a state outside the
* rails: Y near 200 V through the resistors' substrate model, or OUT at
* -0.83 V in one of rl_5k's samples at ff_cold. Gmin stepping from the
* same start is tried once more, and then a power-up transient from 0 V,
* which settles on the amplifier's own state (notes of the start-up
* bench). A state outside the rails after all three fails the run.
let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05) or (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05)
if outside
  echo "offset: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05) or (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05)
end
if outside
  echo "offset: the state stays outside the rails, taken from a power-up transient"
  let top = v(vdd) + 0.05
  set top = "$&top"
  tran 20n $&run_stop uic
  meas tran x_end find v(xdut.x) at=$&window_stop > measures.txt
  meas tran y_end find v(xdut.y) at=$&window_stop >> measures.txt
  meas tran d1_end find v(xdut.d1) at=$&window_stop >> measures.txt
  meas tran tail_end find v(xdut.tail) at=$&window_stop >> measures.txt
  meas tran out_end find v(out) at=$&window_stop >> measures.txt
  let outside = (x_end gt $top) or (x_end lt -0.05) or (y_end gt $top) or (y_end lt -0.05) or (d1_end gt $top) or (d1_end lt -0.05) or (tail_end gt $top) or (tail_end lt -0.05) or (out_end gt $top) or (out_end lt -0.05)
  if outside
    echo "offset: the power-up transient ends outside the rails"
    quit 1
  end
  let vos_mv = (out_end - 0.9)*1e3
else
  let vos_mv = (v(out) - v(inp))*1e3
end
print vos_mv
.endc

.end
