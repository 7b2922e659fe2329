kiln_opamp slew rate
* ------------------------------------------------------------------
* slew.sp   output slew, inverting gain of -1 about 0.9 V
* ------------------------------------------------------------------

.param rload=10k cload=10p

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* Input steps that take the output from 0.9 V to 0.4 V, up to 1.4 V and
* back down to 0.4 V
VIN   vin 0 pwl(0 0.9 0.5u 0.9 0.502u 1.4 2.5u 1.4 2.502u 0.4 4.5u 0.4 4.502u 1.4 6.5u 1.4)
VREF  inp 0 0.9
RIN   vin inn {rload}
RFB   inn out {rload}
XDUT  vdd 0 inp inn out ibias kiln_opamp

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
* A step of 2 ns holds 60 points in the 20 % to 80 % span at 5 V/us, and
* keeps a run on the extracted cell to a few minutes
tran 2n 6.5u 0 2n

* The slew rate is the steepest slope of the output (notes, section
* "Design specifications for the amplifier response speed"), taken while
* the output lies between 20 % and 80 % of each 1 V step.
meas tran t_rise_20 when v(out)=0.6 rise=1 from=2.5u to=4.5u
meas tran t_rise_80 when v(out)=1.2 rise=1 from=2.5u to=4.5u
meas tran t_fall_80 when v(out)=1.2 fall=1 from=4.5u to=6.5u
meas tran t_fall_20 when v(out)=0.6 fall=1 from=4.5u to=6.5u
let slope = deriv(v(out)) / 1e6
meas tran rise_peak max slope from=$&t_rise_20 to=$&t_rise_80
meas tran fall_peak min slope from=$&t_fall_80 to=$&t_fall_20
let rise_v_us = rise_peak
let fall_v_us = -fall_peak
print rise_v_us fall_v_us
.endc

.end
