* op: quiescent point of coa as a unity-gain current follower
* ==============================================================================
* op.sp               Quiescent current, return-node resistance, well biases
* ==============================================================================

xdut  vdd 0 in outp outn ibias vref coa
vdd   vdd 0 {vdd}
iref  ibias 0 1u

* unity-gain follower, outp held at the reference level
vfb   outn in 0
eout  outp 0 vref 0 1

* return-node probe, no current at DC
ivr   0 xdut.vr dc 0 ac 1

.control
op
* every vector of the operating point, for tools/node_range.py
print all > nodes.txt
let iq_ua      = -i(vdd)*1e6
let m1_vds_v   = v(vdd) - v(xdut.g5)
let m4_vds_v   = v(xdut.g7)
let m10_vds_v  = v(vdd) - v(xdut.g5)
let m13_vds_v  = v(xdut.g7)
let m9_vds_v   = v(vdd) - v(xdut.d5)
let m12_vds_v  = v(xdut.d7)
let m5_vds_v   = v(xdut.d5) - v(in)
let m7_vds_v   = v(in) - v(xdut.d7)
let vref_v     = v(vref)
let wp_fb_v    = v(vdd) - v(xdut.wp)
let wn_fb_v    = v(xdut.wn)
let servo_drive_v = v(xdut.sv) - v(xdut.vr)
echo "iq_ua = $&iq_ua"
echo "m1_vds_v = $&m1_vds_v"
echo "m4_vds_v = $&m4_vds_v"
echo "m9_vds_v = $&m9_vds_v"
echo "m10_vds_v = $&m10_vds_v"
echo "m12_vds_v = $&m12_vds_v"
echo "m13_vds_v = $&m13_vds_v"
echo "m5_vds_v = $&m5_vds_v"
echo "m7_vds_v = $&m7_vds_v"
echo "vref_v = $&vref_v"
echo "wp_fb_v = $&wp_fb_v"
echo "wn_fb_v = $&wn_fb_v"
* each well bias again under one name, for the servo_range row
echo "servo_fb_v = $&wp_fb_v"
echo "servo_fb_v = $&wn_fb_v"
* input of the well driver's pair, which saturates near 0.2 V either way
echo "servo_drive_v = $&servo_drive_v"
ac dec 10 1 10meg
let zvr = mag(v(xdut.vr))
meas ac vr_rout_dc_ohm find zvr at=1
meas ac vr_rout_1meg_ohm find zvr at=1meg
meas ac vr_rout_10meg_ohm find zvr at=10meg
.endc
.end
