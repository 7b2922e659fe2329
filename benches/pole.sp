kiln_opamp second pole of the open-loop gain
* ------------------------------------------------------------------
* pole.sp   second pole and pole split of the open loop
* ------------------------------------------------------------------

.param rload=10k cload=10p

* supply and bias
VDD   vdd 0 {vdd}
IBIAS vdd ibias 10u

* amplifier, AC drive on INP, DC servo as in ol.sp
VINP  inp 0 dc 0.9 ac 1
XDUT  vdd 0 inp inn out ibias kiln_opamp
RFB   out inn 1G
CFB   inn 0 1

* load
RL    out mid {rload}
VMID  mid 0 0.9
CL    out 0 {cload}

* Starting point of the DC solution, near the tt operating point. From all
* zeros Newton fails on this cell, and gmin stepping can end at a state
* outside the rails (Y near 200 V through the resistors' substrate model).
.nodeset v(xdut.x)=0.86 v(xdut.y)=0.61 v(xdut.xr)=0.86 v(xdut.yr)=0.61 v(xdut.sv)=0.8
+ v(xdut.d1)=0.65 v(xdut.tail)=0.24 v(xdut.fd)=0.62 v(xdut.nt)=0.64 v(xdut.nbp)=0.52
+ v(xdut.nc)=0.9

.control
ac dec 100 1 1g
let loop = v(out)/v(inp)
let gain = db(loop)
let phase = 180/pi*cph(loop)

* With one dominant pole far below, the phase of the loop has fallen by
* 135 deg at the second pole, and sigma = f2/f0.
meas ac unity_hz when gain=0 > measures.txt
meas ac f2_hz when phase=-135 >> measures.txt
let f2_mhz = f2_hz/1e6
let sigma = f2_hz/unity_hz
print f2_mhz sigma
.endc

.end
