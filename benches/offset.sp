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

* Starting point of the DC solution, near the tt operating point. From all
* zeros Newton fails on this cell, and gmin stepping can end at a state
* outside the rails (Y near 200 V through the resistors' substrate model).
.nodeset v(xdut.x)=0.86 v(xdut.y)=0.61 v(xdut.xr)=0.86 v(xdut.yr)=0.61 v(xdut.sv)=0.8
+ v(xdut.d1)=0.65 v(xdut.tail)=0.24 v(xdut.fd)=0.62 v(xdut.nt)=0.64 v(xdut.nbp)=0.52
+ v(xdut.nc)=0.9

* The default tolerance leaves about 0.5 mV of error on OUT
.option reltol=1e-6

.control
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc

.end
