* servo_sweep: the loop-gain servo broken at its integrator output
* ==============================================================================
* servo_sweep.sp      Drive swept rail to rail with the servo loop broken
* ==============================================================================

* The integrator output sv is forced by a source at a fraction of vdd, swept
* from 0 to 1 in 11 points, with coa as a unity-gain follower. At each drive
* the source takes the integrator's output current, int_na, positive where
* the integrator would raise sv. Where it changes sign the servo is at rest,
* so one sign change over the whole range is one DC solution of the servo
* loop. The wells' forward biases give the most that the driver can reach.
* tools/servo_sweep.py reads the file and prints the figures.
*
* Each point of the sweep starts again from gmin stepping: plain Newton from
* the previous point fails on this cell, as it does on every operating point
* of it (signoff/coa.toml, simulator settings). So the sweep follows no
* branch, and a second state of the stage at one drive would not show here.
* A point takes some 6 to 12 s on the extracted cell, so the sweep keeps to
* 11 points; the integrator's current turns over some 0.4 of the range at
* tt (from 0.3 to 0.75 of vdd in a sweep of 26 points, extracted cell).

xdut  vdd 0 in outp outn ibias vref coa
vdd   vdd 0 {vdd}
iref  ibias 0 1u

* unity-gain follower, outp held at the reference level
vfb   outn in 0
eout  outp 0 vref 0 1

* the broken loop: sv at a fraction ctl of the supply
vctl  ctl 0 dc 0
bsv   xdut.sv 0 v = v(ctl)*v(vdd)

.control
dc vctl 0 1 0.1
let iq_ua  = -i(vdd)*1e6
let int_na = i(bsv)*1e9
let wp_fb  = v(vdd) - v(xdut.wp)
let wn_fb  = v(xdut.wn)
wrdata servo_sweep.txt iq_ua int_na wp_fb wn_fb
.endc
.end
