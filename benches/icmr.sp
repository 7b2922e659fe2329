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

* With the default tolerance and wire resistance, one point of the ss_hot
* sweep converged to a false state 40 mV off and cut the range short.
.option reltol=1e-6

* Follower error as a node, so that a breakpoint can end each sweep at its
* first miss. Past that point the follower no longer follows, and Newton
* steps there have overflowed the resistors' body model.
BMISS miss 0 V=abs(v(out) - v(inp))

.control
* The range is where the output follows within 10 mV, swept from mid-rail
* outwards so that each sweep starts from the nodeset. A point outside the
* rails is a false DC solution, which would cut the range short, so it
* fails the run. A failure is echoed as an Error line, which signoff gives
* as the reason.
stop when v(miss) > 0.01
dc vinp 0.9 1.7 0.005
let rail = vecmax(v(vdd))
foreach node out xdut.x xdut.y xdut.xr xdut.yr xdut.sv
  let node_high = vecmax(v($node))
  let node_low = vecmin(v($node))
  if node_high > rail + 0.1
    echo "Error: icmr: the upward sweep puts $node at $&node_high V, above the supply"
    quit 1
  end
  if node_low < -0.1
    echo "Error: icmr: the upward sweep puts $node at $&node_low V, below ground"
    quit 1
  end
end
let points = length(v(inp))
let worst_miss = vecmax(v(miss))
let end_v = vecmax(v(inp))
if worst_miss > 0.01
  if points < 2
    echo "Error: icmr: the follower misses 0.9 V by $&worst_miss V"
    quit 1
  end
  let high_v = v(inp)[points - 2]
else
  if end_v < 1.6999
    echo "Error: icmr: the upward sweep ended at $&end_v V, inside the range"
    quit 1
  end
  let high_v = end_v
end
print high_v

delete all
stop when v(miss) > 0.01
dc vinp 0.9 0.3 -0.005
let rail = vecmax(v(vdd))
foreach node out xdut.x xdut.y xdut.xr xdut.yr xdut.sv
  let node_high = vecmax(v($node))
  let node_low = vecmin(v($node))
  if node_high > rail + 0.1
    echo "Error: icmr: the downward sweep puts $node at $&node_high V, above the supply"
    quit 1
  end
  if node_low < -0.1
    echo "Error: icmr: the downward sweep puts $node at $&node_low V, below ground"
    quit 1
  end
end
let points = length(v(inp))
let worst_miss = vecmax(v(miss))
let end_v = vecmin(v(inp))
if worst_miss > 0.01
  if points < 2
    echo "Error: icmr: the follower misses 0.9 V by $&worst_miss V"
    quit 1
  end
  let low_v = v(inp)[points - 2]
else
  if end_v > 0.3001
    echo "Error: icmr: the downward sweep ended at $&end_v V, inside the range"
    quit 1
  end
  let low_v = end_v
end
print low_v
.endc

.end
