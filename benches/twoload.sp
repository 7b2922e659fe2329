kiln_opamp gain at two loads and output impedance
* ------------------------------------------------------------------
* twoload.sp   open-loop DC gain at R_L, at R_L/5 and unloaded, and
*              the open-loop output impedance
* ------------------------------------------------------------------

* The notes' pair of loads, 10 kOhm and 2 kOhm, is R_L and R_L/5.
.param rload=10k cload=10p

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* amplifier, AC drive on INP in the gain runs
VINP  inp 0 dc 0.9 ac 1
XDUT  vdd 0 inp inn out ibias kiln_opamp

* DC servo, as in ol.sp. At 1 Hz its loop gain is the open-loop gain over
* 6.3e9, below 1e-5 for any gain under 96 dB.
RFB   out inn 1G
CFB   inn 0 1

* load to 0.9 V, set for each run. The servo holds OUT at 0.9 V less the
* systematic offset, so the 2 kOhm load takes about 1 uA of DC current and
* moves the output stage a little between the runs (doc/characterisation.rst,
* section 2.4).
RL    out mid {rload}
VMID  mid 0 0.9
CL    out 0 {cload}

* AC test current into OUT for the output impedance
IOUT  0 out dc 0 ac 0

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
  echo "twoload: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xdut.x) gt v(vdd) + 0.05) or (v(xdut.x) lt -0.05) or (v(xdut.y) gt v(vdd) + 0.05) or (v(xdut.y) lt -0.05) or (v(xdut.d1) gt v(vdd) + 0.05) or (v(xdut.d1) lt -0.05) or (v(xdut.tail) gt v(vdd) + 0.05) or (v(xdut.tail) lt -0.05)
  if outside
    echo "twoload: the operating point stays outside the rails"
    quit 1
  end
end
let out_error = v(out) - 0.9
if abs(out_error) > 0.01
  echo "twoload: output sits $&out_error V from 0.9 V"
  quit 1
end

* Each figure is read at 1 Hz, where the load capacitor and the Miller
* capacitor are open to within 1e-3 of the DC value. A vector lives in
* the plot of its analysis, so each value crosses to the next as a
* variable.
let r = @rl[resistance]
set rl1 = "$&r"
let r = r / 5
set rl2 = "$&r"

* gain at R_L
ac lin 1 1 1
let g = db(v(out) / v(inp))
set gain1 = "$&g"

* gain at R_L/5
alter @rl[resistance] = $rl2
ac lin 1 1 1
let g = db(v(out) / v(inp))
set gain2 = "$&g"

* unloaded: the load resistor at 1e15 Ohm, 1e-10 of any output
* resistance below 100 kOhm
alter @rl[resistance] = 1e15
ac lin 1 1 1
let g = db(v(out) / v(inp))
set gain_open = "$&g"

* output impedance, unloaded, inputs held at AC ground: INP by its source
* and INN by the servo capacitor
alter @vinp[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 1 1
let zout_ohm = mag(v(out))
let rl1_ohm = $rl1
let rl2_ohm = $rl2
let gain_rl1_db = $gain1
let gain_rl2_db = $gain2
let gain_open_db = $gain_open
print rl1_ohm rl2_ohm gain_rl1_db gain_rl2_db gain_open_db zout_ohm
.endc

.end
