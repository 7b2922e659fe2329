kiln_opamp input common-mode range as a follower
* ------------------------------------------------------------------
* icmr.sp   follower DC sweep of the input common-mode range
* ------------------------------------------------------------------

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* follower, input set by the search below
VINP  inp 0 0.9
XDUT  vdd 0 inp out out ibias kiln_opamp

* Starting point of the DC solution: the operating point that kilnsize
* size predicts at tt. From all zeros Newton fails on this cell, and gmin
* stepping can end at a state outside the rails (Y near 200 V through the
* resistors' substrate model).
.include "$ROOT/build/opamp/nodesets/tt.sp"

* With the default tolerance and wire resistance, one point of the ss_hot
* sweep converged to a false state 40 mV off and cut the range short. At
* the ends of the search Newton needs more than its default 100 iterations
* from the mid-rail start, and two points at tt fell into gmin stepping.
.option reltol=1e-6 itl1=400

.control
* The range is where the output follows within 10 mV. Each end is found by
* bisection between mid-rail and the rail's end of the search (1.7 and
* 0.3 V), eight operating points each, to 3 mV. A DC sweep of the cell
* with wire resistance fell back to gmin stepping at nearly every 5 mV
* point (6 minutes at tt), and a ramp in time reads the range too wide
* where the loop slows near its ends. A point outside the rails is a false
* solution. It is solved again by gmin stepping, and where it stays
* outside, it counts as a miss, which can only shorten the range; the
* count is printed as false_points. A follower that misses 0.9 V, or a
* false state there, fails the run with an Error line, which signoff
* gives as the reason.
* Numbers that pass between operating points are variables, because each
* op starts a plot of its own.
set false_count = 0
foreach pass 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  if $pass = 1
    set vin = 0.9
  end
  if $pass = 2
    set inside = 0.9
    set outside = 1.7
    set vin = $outside
  end
  if $pass = 10
    set high_end = $inside
    set inside = 0.9
    set outside = 0.3
    set vin = $outside
  end
  if $pass > 2 and $pass <> 10
    let middle = ($inside + $outside) / 2
    set vin = $&middle
  end
  alter vinp dc = $vin
  op
  let outside_rails = (v(xdut.x) gt v(vdd) + 0.1) or (v(xdut.x) lt -0.1) or (v(xdut.y) gt v(vdd) + 0.1) or (v(xdut.y) lt -0.1) or (v(xdut.sv) gt v(vdd) + 0.1) or (v(xdut.sv) lt -0.1) or (v(out) gt v(vdd) + 0.1) or (v(out) lt -0.1)
  if outside_rails
    option noopiter
    op
    let outside_rails = (v(xdut.x) gt v(vdd) + 0.1) or (v(xdut.x) lt -0.1) or (v(xdut.y) gt v(vdd) + 0.1) or (v(xdut.y) lt -0.1) or (v(xdut.sv) gt v(vdd) + 0.1) or (v(xdut.sv) lt -0.1) or (v(out) gt v(vdd) + 0.1) or (v(out) lt -0.1)
  end
  let miss = abs(v(out) - v(inp))
  if outside_rails
    if $pass = 1
      echo "Error: icmr: the operating point at $vin V input stays outside the rails"
      quit 1
    end
    echo "icmr: the operating point at $vin V input stays outside the rails and counts as a miss"
    let miss = 1
    let count = $false_count + 1
    set false_count = $&count
  end
  if $pass = 1
    if miss > 0.01
      echo "Error: icmr: the follower misses 0.9 V by $&miss V"
      quit 1
    end
  else
    if miss > 0.01
      set outside = $vin
    else
      set inside = $vin
    end
  end
end
let high_v = $high_end
let low_v = $inside
let false_points = $false_count
print high_v low_v false_points
.endc

.end
