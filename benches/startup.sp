* startup: supply ramp and input step of coa as a unity-gain current follower
* ==============================================================================
* startup.sp          Residual swing after power-up and after a step
* ==============================================================================

* Two equal copies: xlt has 200 fF at in and xbl 2 pF, about a bit line.
* The supply ramps in 2 us, the swing is taken from 6 to 9 us, and a 2 uA
* step at 9 us is followed to 13 us.

vdd   vdd 0 pwl(0 0 2u {vdd})
iref1 iblt 0 1u
iref2 ibbl 0 1u

xlt   vdd 0 inlt oplt inlt iblt reflt coa
elt   oplt 0 reflt 0 1
ilt   0 inlt pwl(0 0 9u 0 9.01u 2u)
clt   inlt 0 200f

xbl   vdd 0 inbl opbl inbl ibbl refbl coa
ebl   opbl 0 refbl 0 1
ibl   0 inbl pwl(0 0 9u 0 9.01u 2u)
cbl   inbl 0 2p

.control
tran 20n 13u
let alt = (v(inlt) - v(reflt))*1000
let blt = (v(xlt.vr) - v(reflt))*1000
let abl = (v(inbl) - v(refbl))*1000
let bbl = (v(xbl.vr) - v(refbl))*1000
meas tran a1 pp alt from=6u to=9u
meas tran b1 pp blt from=6u to=9u
meas tran a2 pp abl from=6u to=9u
meas tran b2 pp bbl from=6u to=9u
meas tran a3 pp alt from=11u to=13u
meas tran a4 pp abl from=11u to=13u
let ripple_mv = max(max(a1, b1), max(a2, b2))
let step_ripple_mv = max(a3, a4)
echo "ripple_mv = $&ripple_mv"
echo "step_ripple_mv = $&step_ripple_mv"
.endc
.end
