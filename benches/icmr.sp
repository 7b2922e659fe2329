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

.control
dc vinp 0.3 1.7 0.005
let error = abs(v(out) - v(inp))

* The range is where the output follows within 10 mV, found from mid-rail
* outwards so that a glitch outside the range does not shorten it.
let mid = 120
if error[mid] > 0.01
  echo "icmr: the follower misses 0.9 V by $&error[mid] V"
  quit 1
end
let k = mid
while k < length(error) - 1
  if error[k + 1] > 0.01
    break
  end
  let k = k + 1
end
let high_v = v(inp)[k]
let k = mid
while k > 0
  if error[k - 1] > 0.01
    break
  end
  let k = k - 1
end
let low_v = v(inp)[k]
print high_v low_v
.endc

.end
