kiln_opamp supply current
* ------------------------------------------------------------------
* supply.sp   quiescent supply current as a follower
* ------------------------------------------------------------------

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* unity-gain follower at 0.9 V
VINP  inp 0 0.9
XDUT  vdd 0 inp out out ibias kiln_opamp

.control
op
let idd_ua = -i(vdd)*1e6
print idd_ua
.endc

.end
