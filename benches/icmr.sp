kiln_opamp input common-mode range as a follower
* ------------------------------------------------------------------
* icmr.sp   follower DC sweep of the input common-mode range
* ------------------------------------------------------------------

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* follower, input swept
VINP  inp 0 0.9
XDUT  vdd 0 inp out out ibias kiln_opamp

* Starting point of the DC solution, near the tt operating point. From all
* zeros Newton fails on this cell, and gmin stepping can end at a state
* outside the rails (Y near 200 V through the resistors' substrate model).
.nodeset v(xdut.x)=0.86 v(xdut.y)=0.61 v(xdut.xr)=0.86 v(xdut.yr)=0.61 v(xdut.sv)=0.8
+ v(xdut.d1)=0.65 v(xdut.tail)=0.24 v(xdut.fd)=0.62 v(xdut.nt)=0.64 v(xdut.nbp)=0.52
+ v(xdut.nc)=0.9

.control
* The range is where the output follows within 10 mV, swept from mid-rail
* outwards so that each sweep starts from the nodeset.
dc vinp 0.9 1.7 0.005
let error = abs(v(out) - v(inp))
if error[0] > 0.01
  echo "icmr: the follower misses 0.9 V by $&error[0] V"
  quit 1
end
let k = 0
while k < length(error) - 1
  if error[k + 1] > 0.01
    break
  end
  let k = k + 1
end
let high_v = v(inp)[k]
print high_v

dc vinp 0.9 0.3 -0.005
let error = abs(v(out) - v(inp))
let k = 0
while k < length(error) - 1
  if error[k + 1] > 0.01
    break
  end
  let k = k + 1
end
let low_v = v(inp)[k]
print low_v
.endc

.end
