* startup: supply ramp and input step of coa as a unity-gain current follower
* ==============================================================================
* startup.sp          Residual swing after power-up and after a step
* ==============================================================================

xdut  vdd 0 in outp outn ibias vref coa
vdd   vdd 0 pwl(0 0 10u {vdd})
iref  ibias 0 1u
vfb   outn in 0
eout  outp 0 vref 0 1
iin   0 in pwl(0 0 30u 0 30.01u 2u)
cin   in 0 200f

.control
tran 2n 40u 0 2n
let vin_mv = (v(in) - v(vref))*1000
let vr_mv = (v(xdut.vr) - v(vref))*1000
meas tran in_hi max vin_mv from=25u to=30u
meas tran in_lo min vin_mv from=25u to=30u
meas tran vr_hi max vr_mv from=25u to=30u
meas tran vr_lo min vr_mv from=25u to=30u
meas tran st_hi max vin_mv from=37u to=40u
meas tran st_lo min vin_mv from=37u to=40u
let ripple_mv = max(in_hi - in_lo, vr_hi - vr_lo)
let step_ripple_mv = st_hi - st_lo
echo "ripple_mv = $&ripple_mv"
echo "step_ripple_mv = $&step_ripple_mv"
.endc
.end
