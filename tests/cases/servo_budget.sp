* servo_budget: supply current of the loop-gain servo, schematic only
* ==============================================================================
* servo_budget.sp     Current of every servo branch that the stage lacks
* ==============================================================================

* The chain current in MS1 and MSP is the stage's own and is not counted.
* Device names exist only in the schematic, so this deck is a test case.

xdut  vdd 0 in outp outn ibias vref coa
vdd   vdd 0 {vdd}
iref  ibias 0 1u
vfb   outn in 0
eout  outp 0 vref 0 1

.control
op
let servo_ua = 0
let xms3_ua = abs(@m.xdut.xms3.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "xms3_ua = $&xms3_ua"
let servo_ua = servo_ua + xms3_ua
let xmn5_ua = abs(@m.xdut.xmn5.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "xmn5_ua = $&xmn5_ua"
let servo_ua = servo_ua + xmn5_ua
let xmp5_ua = abs(@m.xdut.xmp5.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "xmp5_ua = $&xmp5_ua"
let servo_ua = servo_ua + xmp5_ua
let xmo5_ua = abs(@m.xdut.xmo5.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "xmo5_ua = $&xmo5_ua"
let servo_ua = servo_ua + xmo5_ua
let xmo7_ua = abs(@m.xdut.xmo7.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "xmo7_ua = $&xmo7_ua"
let servo_ua = servo_ua + xmo7_ua
let xmw5_ua = abs(@m.xdut.xmw5.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "xmw5_ua = $&xmw5_ua"
let servo_ua = servo_ua + xmw5_ua
let xmw6_ua = abs(@m.xdut.xmw6.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "xmw6_ua = $&xmw6_ua"
let servo_ua = servo_ua + xmw6_ua
let xmw4_ua = abs(@m.xdut.xmw4.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "xmw4_ua = $&xmw4_ua"
let servo_ua = servo_ua + xmw4_ua
let xmw7_ua = abs(@m.xdut.xmw7.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "xmw7_ua = $&xmw7_ua"
let servo_ua = servo_ua + xmw7_ua
let xmw9_ua = abs(@m.xdut.xmw9.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "xmw9_ua = $&xmw9_ua"
let servo_ua = servo_ua + xmw9_ua
echo "servo_ua = $&servo_ua"
.endc
.end
