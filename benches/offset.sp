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

.control
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc

.end
