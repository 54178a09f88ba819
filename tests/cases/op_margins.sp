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
let m2b_margin_v = abs(@m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m2b_margin_v = $&m2b_margin_v"
let m3b_margin_v = abs(@m.xdut.xm3b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm3b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "m3b_margin_v = $&m3b_margin_v"
let ms1_margin_v = abs(@m.xdut.xms1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xms1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "ms1_margin_v = $&ms1_margin_v"
let msp_margin_v = abs(@m.xdut.xmsp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "msp_margin_v = $&msp_margin_v"
let mn2_margin_v = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "mn2_margin_v = $&mn2_margin_v"
let mp2_margin_v = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "mp2_margin_v = $&mp2_margin_v"
let mo2_margin_v = abs(@m.xdut.xmo2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmo2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "mo2_margin_v = $&mo2_margin_v"
let mo4_margin_v = abs(@m.xdut.xmo4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmo4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "mo4_margin_v = $&mo4_margin_v"
let mo9_margin_v = abs(@m.xdut.xmo9.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmo9.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "mo9_margin_v = $&mo9_margin_v"
let mw1_margin_v = abs(@m.xdut.xmw1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmw1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "mw1_margin_v = $&mw1_margin_v"
let mw4_margin_v = abs(@m.xdut.xmw4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmw4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "mw4_margin_v = $&mw4_margin_v"
let mw9_margin_v = abs(@m.xdut.xmw9.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmw9.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "mw9_margin_v = $&mw9_margin_v"
let iq_ua = -i(vdd)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
