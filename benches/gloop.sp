* gloop: loop gain of the input stage broken at g5 and g7, schematic only
* ==============================================================================
* gloop.sp            Half and stage loop gains, Blackman check of rin
* ==============================================================================

* Needs coa_brk, the schematic with the drains of M10 and M13 brought out as
* g5_ret and g7_ret (tools/loopgain.py writes it), so it is not a sign-off
* bench. Every copy is closed at DC; the breaks act for AC only.
*
* Copies 1 to 4 are Middlebrook double injections at one break with the other
* closed. Copies 5 to 8 break both mirrors, hold each returned drain at the
* voltage of its node and inject a current at g5 or g7, with in held for AC
* (5, 6) or left open (7, 8). Copy 9 gives the input impedance with both
* mirrors broken and copy 0 the intact input impedance. Blackman's formula,
* Z = Z0 det(1 - Tshort) / det(1 - Topen), must give the intact value at 1 Hz.
*
* The loop gains of record are taken at 100 kHz, in the read band and above
* the loop-gain servo, which at 1 Hz answers every injection that moves the
* chain current. The 1 Hz values are printed with _dc.

vdd   vdd 0 {vdd}

.subckt wiring in outp outn vref
lfb   outn in 1e9
cfb   outn 0 1
eout  outp 0 vref 0 1
.ends wiring

* ------------------------------------------------------------------------------
* Middlebrook at g5, g7 closed, in held
* ------------------------------------------------------------------------------

ib1   b1 0 1u
x1    vdd 0 in1 op1 on1 b1 rf1 g51 r51 g71 r71 coa_brk
xw1   in1 op1 on1 rf1 wiring
ch1   in1 0 1
vc1   g71 r71 0
vv1   g51 r51 dc 0 ac 1

ib2   b2 0 1u
x2    vdd 0 in2 op2 on2 b2 rf2 g52 r52 g72 r72 coa_brk
xw2   in2 op2 on2 rf2 wiring
ch2   in2 0 1
vc2   g72 r72 0
vs2   j2 g52 0
vd2   j2 r52 dc 0 ac 0
ii2   0 j2 dc 0 ac 1

* ------------------------------------------------------------------------------
* Middlebrook at g7, g5 closed, in held
* ------------------------------------------------------------------------------

ib3   b3 0 1u
x3    vdd 0 in3 op3 on3 b3 rf3 g53 r53 g73 r73 coa_brk
xw3   in3 op3 on3 rf3 wiring
ch3   in3 0 1
vc3   g53 r53 0
vv3   g73 r73 dc 0 ac 1

ib4   b4 0 1u
x4    vdd 0 in4 op4 on4 b4 rf4 g54 r54 g74 r74 coa_brk
xw4   in4 op4 on4 rf4 wiring
ch4   in4 0 1
vc4   g54 r54 0
vs4   j4 g74 0
vd4   j4 r74 dc 0 ac 0
ii4   0 j4 dc 0 ac 1

* ------------------------------------------------------------------------------
* Both mirrors broken, in held: current into g5, current into g7
* ------------------------------------------------------------------------------

.subckt hold node ret
lh    ret node 1e9
eh    j 0 node 0 1
chh   j k 1
vh    k ret 0
.ends hold

ib5   b5 0 1u
x5    vdd 0 in5 op5 on5 b5 rf5 g55 r55 g75 r75 coa_brk
xw5   in5 op5 on5 rf5 wiring
ch5   in5 0 1
xh55  g55 r55 hold
xh75  g75 r75 hold
ij5   0 g55 dc 0 ac 1

ib6   b6 0 1u
x6    vdd 0 in6 op6 on6 b6 rf6 g56 r56 g76 r76 coa_brk
xw6   in6 op6 on6 rf6 wiring
ch6   in6 0 1
xh56  g56 r56 hold
xh76  g76 r76 hold
ij6   0 g76 dc 0 ac 1

* ------------------------------------------------------------------------------
* Both mirrors broken, in open: current into g5, current into g7
* ------------------------------------------------------------------------------

ib7   b7 0 1u
x7    vdd 0 in7 op7 on7 b7 rf7 g57 r57 g77 r77 coa_brk
xw7   in7 op7 on7 rf7 wiring
xh57  g57 r57 hold
xh77  g77 r77 hold
ij7   0 g57 dc 0 ac 1

ib8   b8 0 1u
x8    vdd 0 in8 op8 on8 b8 rf8 g58 r58 g78 r78 coa_brk
xw8   in8 op8 on8 rf8 wiring
xh58  g58 r58 hold
xh78  g78 r78 hold
ij8   0 g78 dc 0 ac 1

* ------------------------------------------------------------------------------
* Input impedance, both mirrors broken and intact
* ------------------------------------------------------------------------------

ib9   b9 0 1u
x9    vdd 0 in9 op9 on9 b9 rf9 g59 r59 g79 r79 coa_brk
xw9   in9 op9 on9 rf9 wiring
xh59  g59 r59 hold
xh79  g79 r79 hold
ij9   0 in9 dc 0 ac 1

ib0   b0 0 1u
x0    vdd 0 in0 op0 on0 b0 rf0 coa
xw0   in0 op0 on0 rf0 wiring
ij0   0 in0 dc 0 ac 1

.control
op

* 1 Hz: the servo acts, and Blackman's rin must equal the intact rin
ac lin 1 1 1
let tv5 = -v(r51)/v(g51)
let ti5 = i(vd2)/i(vs2)
let g5_loop_dc = real(-(tv5*ti5 - 1)/(tv5 + ti5 + 2))
let tv7 = -v(r73)/v(g73)
let ti7 = i(vd4)/i(vs4)
let g7_loop_dc = real(-(tv7*ti7 - 1)/(tv7 + ti7 + 2))
let s11 = real(-i(v.xh55.vh))
let s21 = real(-i(v.xh75.vh))
let s12 = real(-i(v.xh56.vh))
let s22 = real(-i(v.xh76.vh))
let o11 = real(-i(v.xh57.vh))
let o21 = real(-i(v.xh77.vh))
let o12 = real(-i(v.xh58.vh))
let o22 = real(-i(v.xh78.vh))
let trace = s11 + s22
let det = s11*s22 - s12*s21
let stage_loop_dc = (trace + sqrt(trace*trace - 4*det))/2
let fshort = (1 - s11)*(1 - s22) - s12*s21
let fopen = (1 - o11)*(1 - o22) - o12*o21
let rin_open_loop_ohm = real(v(in9))
let rin_blackman_ohm = rin_open_loop_ohm*fshort/fopen
let rin_ohm = real(v(in0))
echo "g5_loop_dc = $&g5_loop_dc"
echo "g7_loop_dc = $&g7_loop_dc"
echo "stage_loop_dc = $&stage_loop_dc"
echo "rin_open_loop_ohm = $&rin_open_loop_ohm"
echo "rin_blackman_ohm = $&rin_blackman_ohm"
echo "rin_ohm = $&rin_ohm"

* 100 kHz: above the servo, below the poles of the stage; the loop gain of
* the read band, positive feedback so G = -T
ac lin 1 100k 100k
let tv5 = -v(r51)/v(g51)
let ti5 = i(vd2)/i(vs2)
let g5_loop = real(-(tv5*ti5 - 1)/(tv5 + ti5 + 2))
let tv7 = -v(r73)/v(g73)
let ti7 = i(vd4)/i(vs4)
let g7_loop = real(-(tv7*ti7 - 1)/(tv7 + ti7 + 2))
let s11 = real(-i(v.xh55.vh))
let s21 = real(-i(v.xh75.vh))
let s12 = real(-i(v.xh56.vh))
let s22 = real(-i(v.xh76.vh))
let trace = s11 + s22
let det = s11*s22 - s12*s21
let stage_loop = (trace + sqrt(trace*trace - 4*det))/2
echo "g5_loop = $&g5_loop"
echo "g7_loop = $&g7_loop"
echo "stage_loop = $&stage_loop"
echo "g5_return = $&s11"
echo "g7_return = $&s22"
echo "g5_from_g7 = $&s12"
echo "g7_from_g5 = $&s21"
.endc
.end
