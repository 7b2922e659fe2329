kiln_opamp follower step response
* ------------------------------------------------------------------
* step.sp   small and large steps of a unity-gain follower
* ------------------------------------------------------------------

.param rload=10k cload=10p

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* A 10 mV step from 0.9 V at 0.1 us, a fall to 0.82 V at 0.6 us and the
* large step to 1.07 V at 1.1 us, each with 2 ns edges. The large step is
* 0.25 V, because the sizing tool's reported input range, 0.784 to 1.09 V
* at ff_cold (icmr rows), has no room for 0.5 V.
VINP  inp 0 pwl(0 0.9 0.1u 0.9 0.102u 0.91 0.6u 0.91 0.602u 0.82 1.1u 0.82 1.102u 1.07 1.6u 1.07)
XDUT  vdd 0 inp out out ibias kiln_opamp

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
* output at the input
op
* A Newton start from the nodesets can end on a state outside the rails
* (Y near 200 V through the resistors' substrate model, seen once in 120
* offset samples at ff_cold). Gmin stepping from the same start then
* finds the amplifier's own state; a second miss fails the run.
let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05) or (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05)
if outside
  echo "step: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05) or (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05)
  if outside
    echo "step: the operating point stays outside the rails"
    quit 1
  end
end
let out_error = v(out) - 0.9
if abs(out_error) > 0.01
  echo "step: output sits $&out_error V from 0.9 V"
  quit 1
end

* Each level is held 0.5 us. With GBW at 5.7 MHz or more and the slew
* rate at 5.3 V/us or more, OUT enters the 1 % band within about 0.15 us,
* and what is left of its slow tail after 0.5 us is below 0.1 mV.
tran 2n 1.6u 0 2n
wrdata step.txt v(inp) v(out)

* output within the rails
meas tran out_max max v(out)
meas tran out_min min v(out)
let top = v(vdd)[0] + 0.05
if (out_max gt top) or (out_min lt -0.05)
  echo "step: OUT leaves the rails, from $&out_min to $&out_max V"
  quit 1
end

* A measure keeps seven digits, which is 0.1 uV at 0.9 V, so the small
* step is read as OUT minus 0.91 V.
let small_error = v(out) - 0.91
meas tran small_peak max small_error from=0.1u to=0.6u
meas tran small_end find small_error at=0.6u
if abs(small_end) > 0.01
  echo "step: after the small step OUT sits $&small_end V from 0.91 V"
  quit 1
end

* large step
let large_end = v(out)[length(v(out)) - 1]
let large_error = large_end - 1.07
if abs(large_error) > 0.01
  echo "step: after the large step OUT sits $&large_error V from 1.07 V"
  quit 1
end
meas tran large_late find v(out) at=1.5u
let drift = large_late - large_end
if abs(drift) > 0.25m
  echo "step: OUT still moves by $&drift V over the last 0.1 us"
  quit 1
end
let band_error = abs(v(out) - large_end)
meas tran settled_at when band_error=2.5m cross=last from=1.1u

* figures
let overshoot_pct = 100 * (small_peak - small_end) / 0.01
let settle_us = (settled_at - 1.1u) * 1e6
print overshoot_pct settle_us
.endc

.end
