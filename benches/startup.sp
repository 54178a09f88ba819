* startup: supply ramp, servo settling and input steps of coa as a follower
* ==============================================================================
* startup.sp          Power-up with the servo, settling, residual swing
* ==============================================================================

* Two equal copies: xlt has 200 fF at in and xbl 2 pF, about a bit line.
* The supply ramps in 2 us and the loop-gain servo starts from zero well bias.
* A 2 uA input step at 40 us falls inside its settling, a second one at
* 300 us after it. The residual swing is taken from 270 to 300 us and after
* the second step from 305 to 320 us; a latched stage leaves in far from
* vref at 300 us, and an unsettled servo still moves its wells from 270 us.

vdd   vdd 0 pwl(0 0 2u {vdd})
iref1 iblt 0 1u
iref2 ibbl 0 1u

xlt   vdd 0 inlt oplt inlt iblt reflt coa
elt   oplt 0 reflt 0 1
ilt   0 inlt pwl(0 0 40u 0 40.01u 2u 300u 2u 300.01u 4u)
clt   inlt 0 200f

xbl   vdd 0 inbl opbl inbl ibbl refbl coa
ebl   opbl 0 refbl 0 1
ibl   0 inbl pwl(0 0 40u 0 40.01u 2u 300u 2u 300.01u 4u)
cbl   inbl 0 2p

.control
tran 50n 320u

* residual swing of in and vr
let alt = (v(inlt) - v(reflt))*1000
let blt = (v(xlt.vr) - v(reflt))*1000
let abl = (v(inbl) - v(refbl))*1000
let bbl = (v(xbl.vr) - v(refbl))*1000
meas tran a1 pp alt from=270u to=300u
meas tran b1 pp blt from=270u to=300u
meas tran a2 pp abl from=270u to=300u
meas tran b2 pp bbl from=270u to=300u
meas tran a3 pp alt from=305u to=320u
meas tran a4 pp abl from=305u to=320u
let ripple_mv = max(max(a1, b1), max(a2, b2))
let step_ripple_mv = max(a3, a4)

* settled: offset at 300 us and well drift from 270 to 300 us
meas tran e1 find alt at=300u
meas tran e2 find abl at=300u
let settled_offset_mv = max(abs(e1), abs(e2))
let plt = (v(vdd) - v(xlt.wp))*1000
let nlt = v(xlt.wn)*1000
let pbl = (v(vdd) - v(xbl.wp))*1000
let nbl = v(xbl.wn)*1000
meas tran d1 pp plt from=270u to=300u
meas tran d2 pp nlt from=270u to=300u
meas tran d3 pp pbl from=270u to=300u
meas tran d4 pp nbl from=270u to=300u
let well_drift_mv = max(max(d1, d2), max(d3, d4))

echo "ripple_mv = $&ripple_mv"
echo "step_ripple_mv = $&step_ripple_mv"
echo "settled_offset_mv = $&settled_offset_mv"
echo "well_drift_mv = $&well_drift_mv"
.endc
.end
