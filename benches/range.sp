kiln_opamp gain across the output range
* ------------------------------------------------------------------
* range.sp   open-loop gain at 0.2, 0.9 and 1.6 V output
* ------------------------------------------------------------------

.param out_low=0.2 out_mid=0.9 out_high=1.6
.param rload=10k cload=10p

* supply and bias
VDD    vdd 0 {vdd}
IBLOW  vdd iblow 10u
IBMID  vdd ibmid 10u
IBHIGH vdd ibhigh 10u

* common AC drive on INP
VINP   inp 0 dc 0.9 ac 1
VMID   mid 0 0.9

* One amplifier for each output level, each with the ol load. The servo
* compares OUT minus the level with 0.9 V, so INN rests at 0.9 V while
* OUT rests at the level.
XLOW   vdd 0 inp innlow outlow iblow kiln_opamp
ELOW   fblow shlow outlow 0 1
VSLOW  shlow 0 {0.9 - out_low}
RFLOW  fblow innlow 1G
CFLOW  innlow 0 1
RLLOW  outlow mid {rload}
CLLOW  outlow 0 {cload}

XMID   vdd 0 inp innmid outmid ibmid kiln_opamp
EMID   fbmid shmid outmid 0 1
VSMID  shmid 0 {0.9 - out_mid}
RFMID  fbmid innmid 1G
CFMID  innmid 0 1
RLMID  outmid mid {rload}
CLMID  outmid 0 {cload}

XHIGH  vdd 0 inp innhigh outhigh ibhigh kiln_opamp
EHIGH  fbhigh shhigh outhigh 0 1
VSHIGH shhigh 0 {0.9 - out_high}
RFHIGH fbhigh innhigh 1G
CFHIGH innhigh 0 1
RLHIGH outhigh mid {rload}
CLHIGH outhigh 0 {cload}

* Starting point of the DC solution: the operating point that kilnsize
* size predicts at tt. From all zeros Newton fails on this cell, and gmin
* stepping can end at a state outside the rails (Y near 200 V through the
* resistors' substrate model).
.include "$ROOT/build/opamp/nodesets/tt_range.sp"

.control
* each output at its level
op
* A Newton start from the nodesets can end on a state outside the rails
* (Y near 200 V through the resistors' substrate model, seen once in 120
* offset samples at ff_cold). Gmin stepping from the same start then
* finds the amplifier's own state; a second miss fails the run.
let outside = (v(xlow.x) gt v(vdd) + 0.05) or (v(xlow.x) lt -0.05) or (v(xlow.y) gt v(vdd) + 0.05) or (v(xlow.y) lt -0.05) or (v(xlow.d1) gt v(vdd) + 0.05) or (v(xlow.d1) lt -0.05) or (v(xlow.tail) gt v(vdd) + 0.05) or (v(xlow.tail) lt -0.05) or (v(xmid.x) gt v(vdd) + 0.05) or (v(xmid.x) lt -0.05) or (v(xmid.y) gt v(vdd) + 0.05) or (v(xmid.y) lt -0.05) or (v(xmid.d1) gt v(vdd) + 0.05) or (v(xmid.d1) lt -0.05) or (v(xmid.tail) gt v(vdd) + 0.05) or (v(xmid.tail) lt -0.05) or (v(xhigh.x) gt v(vdd) + 0.05) or (v(xhigh.x) lt -0.05) or (v(xhigh.y) gt v(vdd) + 0.05) or (v(xhigh.y) lt -0.05) or (v(xhigh.d1) gt v(vdd) + 0.05) or (v(xhigh.d1) lt -0.05) or (v(xhigh.tail) gt v(vdd) + 0.05) or (v(xhigh.tail) lt -0.05)
if outside
  echo "range: a state outside the rails, solved again by gmin stepping"
  option noopiter
  op
  let outside = (v(xlow.x) gt v(vdd) + 0.05) or (v(xlow.x) lt -0.05) or (v(xlow.y) gt v(vdd) + 0.05) or (v(xlow.y) lt -0.05) or (v(xlow.d1) gt v(vdd) + 0.05) or (v(xlow.d1) lt -0.05) or (v(xlow.tail) gt v(vdd) + 0.05) or (v(xlow.tail) lt -0.05) or (v(xmid.x) gt v(vdd) + 0.05) or (v(xmid.x) lt -0.05) or (v(xmid.y) gt v(vdd) + 0.05) or (v(xmid.y) lt -0.05) or (v(xmid.d1) gt v(vdd) + 0.05) or (v(xmid.d1) lt -0.05) or (v(xmid.tail) gt v(vdd) + 0.05) or (v(xmid.tail) lt -0.05) or (v(xhigh.x) gt v(vdd) + 0.05) or (v(xhigh.x) lt -0.05) or (v(xhigh.y) gt v(vdd) + 0.05) or (v(xhigh.y) lt -0.05) or (v(xhigh.d1) gt v(vdd) + 0.05) or (v(xhigh.d1) lt -0.05) or (v(xhigh.tail) gt v(vdd) + 0.05) or (v(xhigh.tail) lt -0.05)
  if outside
    echo "range: the operating point stays outside the rails"
    quit 1
  end
end
let low_error = v(outlow) - (0.9 - v(shlow))
let mid_error = v(outmid) - (0.9 - v(shmid))
let high_error = v(outhigh) - (0.9 - v(shhigh))
if abs(low_error) > 0.01
  echo "range: low output is $&low_error V off its level"
  quit 1
end
if abs(mid_error) > 0.01
  echo "range: mid output is $&mid_error V off its level"
  quit 1
end
if abs(high_error) > 0.01
  echo "range: high output is $&high_error V off its level"
  quit 1
end

* gain at 10 Hz
ac lin 1 10 10
let low_vs_mid_db = db(v(outlow)/v(outmid))
let high_vs_mid_db = db(v(outhigh)/v(outmid))
print low_vs_mid_db high_vs_mid_db
.endc

.end
