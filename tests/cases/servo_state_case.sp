* servo_state_case: the second-state case of design review T4
* ==============================================================================
* servo_state_case.sp  Operating point and the well driver's nodes
* ==============================================================================

* The extracted cell of commit 0a0e9c5 at ss, 1.35 V, 0 C in mismatch sample
* 1, run with the sign-off's simulator start-up, landed on 679 uA: wb at
* 97 V, wa at -0.98 V, wd at -0.24 V, both wells forward-biased by 0.93 and
* 0.76 V. tests/test_servo_state.py runs this deck at that point, seed and
* start-up on the schematic; the sign-off row servo_state_case runs the op
* bench there on the extracted cell.

xdut  vdd 0 in outp outn ibias vref coa
vdd   vdd 0 {vdd}
iref  ibias 0 1u

* unity-gain follower, outp held at the reference level
vfb   outn in 0
eout  outp 0 vref 0 1

.control
op
let iq_ua   = -i(vdd)*1e6
let vdd_v   = v(vdd)
let wa_v    = v(xdut.wa)
let wb_v    = v(xdut.wb)
let wd_v    = v(xdut.wd)
let wp_fb_v = v(vdd) - v(xdut.wp)
let wn_fb_v = v(xdut.wn)
echo "iq_ua = $&iq_ua"
echo "vdd_v = $&vdd_v"
echo "wa_v = $&wa_v"
echo "wb_v = $&wb_v"
echo "wd_v = $&wd_v"
echo "wp_fb_v = $&wp_fb_v"
echo "wn_fb_v = $&wn_fb_v"
.endc
.end
