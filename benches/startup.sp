* startup: supply ramp, servo settling and input steps of coa as a follower
* ==============================================================================
* startup.sp          Power-up with the servo, settling, residual swing
* ==============================================================================

* Two equal copies: xlt has 200 fF at in and xbl 2 pF, about a bit line.
* The supply ramps in 2 us and the loop-gain servo starts from zero well bias.
* A 2 uA input step at 40 us falls inside its settling, a second one at
* 150 us after it. The servo settles within about 80 us at the locked corners
* ("Current-mode amplifier coa with the loop-gain servo", section 7), so the
* residual swing is taken from 120 to 150 us and after the second step from
* 155 to 170 us; a latched stage leaves in far from vref at 150 us, and an
* unsettled servo still moves its wells from 120 us. settle_us is the last
* time that either well bias or the offset of either copy stands outside a
* band about its value at 150 us: 2 mV for a well, 0.5 mV for the offset.

vdd   vdd 0 pwl(0 0 2u {vdd})
iref1 iblt 0 1u
iref2 ibbl 0 1u

xlt   vdd 0 inlt oplt inlt iblt reflt coa
elt   oplt 0 reflt 0 1
ilt   0 inlt pwl(0 0 40u 0 40.01u 2u 150u 2u 150.01u 4u)
clt   inlt 0 200f

xbl   vdd 0 inbl opbl inbl ibbl refbl coa
ebl   opbl 0 refbl 0 1
ibl   0 inbl pwl(0 0 40u 0 40.01u 2u 150u 2u 150.01u 4u)
cbl   inbl 0 2p

.control
tran 50n 170u

* residual swing of in and vr
let alt = (v(inlt) - v(reflt))*1000
let blt = (v(xlt.vr) - v(reflt))*1000
let abl = (v(inbl) - v(refbl))*1000
let bbl = (v(xbl.vr) - v(refbl))*1000
meas tran a1 pp alt from=120u to=150u
meas tran b1 pp blt from=120u to=150u
meas tran a2 pp abl from=120u to=150u
meas tran b2 pp bbl from=120u to=150u
meas tran a3 pp alt from=155u to=170u
meas tran a4 pp abl from=155u to=170u
let ripple_mv = max(max(a1, b1), max(a2, b2))
let step_ripple_mv = max(a3, a4)

* settled: offset at 150 us and well drift from 120 to 150 us
meas tran e1 find alt at=150u
meas tran e2 find abl at=150u
let settled_offset_mv = max(abs(e1), abs(e2))
let plt = (v(vdd) - v(xlt.wp))*1000
let nlt = v(xlt.wn)*1000
let pbl = (v(vdd) - v(xbl.wp))*1000
let nbl = v(xbl.wn)*1000
meas tran d1 pp plt from=120u to=150u
meas tran d2 pp nlt from=120u to=150u
meas tran d3 pp pbl from=120u to=150u
meas tran d4 pp nbl from=120u to=150u
let well_drift_mv = max(max(d1, d2), max(d3, d4))

* settling: the last time that a well bias of either copy leaves 2 mV of its
* value at 150 us, or the offset 0.5 mV of its value there
meas tran p1 find plt at=150u
meas tran p2 find nlt at=150u
meas tran p3 find pbl at=150u
meas tran p4 find nbl at=150u
let q1 = abs(plt - p1) - 2
let q2 = abs(nlt - p2) - 2
let q3 = abs(pbl - p3) - 2
let q4 = abs(nbl - p4) - 2
let q5 = abs(alt - e1) - 0.5
let q6 = abs(abl - e2) - 0.5
* the first 10 ns count as outside, so a cell that never leaves its band
* settles at 10 ns
let q0 = 1 - 2*(time gt 10n)
let qs = max(max(max(q1, q2), max(q3, q4)), max(max(q5, q6), q0))
meas tran settle_s when qs=0 fall=last from=0 to=150u
let settle_us = settle_s*1e6

echo "ripple_mv = $&ripple_mv"
echo "step_ripple_mv = $&step_ripple_mv"
echo "settled_offset_mv = $&settled_offset_mv"
echo "well_drift_mv = $&well_drift_mv"
echo "settle_us = $&settle_us"
.endc
.end
