* op_margins: saturation margins of coa, schematic only
* ==============================================================================
* op_margins.sp       VDS minus Vdsat of the headroom devices
* ==============================================================================

* Device names exist only in the schematic netlist, so this deck is a test
* case and not a sign-off bench.

xdut  vdd 0 in outp outn ibias vref coa
vdd   vdd 0 {vdd}
iref  ibias 0 1u
vfb   outn in 0
eout  outp 0 vref 0 1

.control
op
let m1_margin_v = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "m1_margin_v = $&m1_margin_v"
let m4_margin_v = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m4_margin_v = $&m4_margin_v"
let m9_margin_v = abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "m9_margin_v = $&m9_margin_v"
let m10_margin_v = abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "m10_margin_v = $&m10_margin_v"
let m11_margin_v = abs(@m.xdut.xm11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "m11_margin_v = $&m11_margin_v"
let m12_margin_v = abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m12_margin_v = $&m12_margin_v"
let m13_margin_v = abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m13_margin_v = $&m13_margin_v"
let m14_margin_v = abs(@m.xdut.xm14.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm14.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m14_margin_v = $&m14_margin_v"
let m5_margin_v = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m5_margin_v = $&m5_margin_v"
let m7_margin_v = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "m7_margin_v = $&m7_margin_v"
let mv5_margin_v = abs(@m.xdut.xmv5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmv5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "mv5_margin_v = $&mv5_margin_v"
let mv6_margin_v = abs(@m.xdut.xmv6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmv6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "mv6_margin_v = $&mv6_margin_v"
let mv7_margin_v = abs(@m.xdut.xmv7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmv7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "mv7_margin_v = $&mv7_margin_v"
let mv8_margin_v = abs(@m.xdut.xmv8.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmv8.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "mv8_margin_v = $&mv8_margin_v"
let mv10_margin_v = abs(@m.xdut.xmv10.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmv10.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "mv10_margin_v = $&mv10_margin_v"
let iq_ua = -i(vdd)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
