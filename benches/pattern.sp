* pattern: rin and offset of coa after a read-like input current pattern
* ==============================================================================
* pattern.sp          Servo displacement by 50 read pulses, rin before/after
* ==============================================================================

* xa runs first as a unity-gain follower with 2 pF at in, about a bit line,
* driven by 50 pulses of 12 uA, 1 us long every 2 us, from 10 to 110 us. Its
* offset and well biases are read at 9 us and at 115 us, after the follower
* has settled but not the servo.
*
* The same copy is then rewired as the zin bench: the 1 mohm feedback short
* opens, outn is grounded for AC by 1 F, and the source that holds the
* integrator node sv, behind 1 Tohm through the transient, drops to 1 ohm.
* rin at 1 Hz is taken with sv at its value before the pattern and at its
* value after it, so the difference is the pattern's alone.

.param svhold=0.7 rhold=1e12 rshort=1e-3 cground=1e-18

vdd   vdd 0 {vdd}
iref  iba 0 1u

xa    vdd 0 ina opa ona iba refa coa
ea    opa 0 refa 0 1
ca    ina 0 2p
ia    0 ina dc 0 ac 1 pulse(0 12u 10u 10n 10n 990n 2u 50)

* follower through the transient, zin wiring for rin
rshort ona ina {rshort}
lfb   ona ina 1e9
cfb   ona 0 {cground}

vhold hold 0 {svhold}
rhold hold xa.sv {rhold}

.control
tran 20n 115u
let vos = (v(ina) - v(refa))*1000
let wpa = (v(vdd) - v(xa.wp))*1000
let wna = v(xa.wn)*1000
meas tran vos_before find vos at=9u
meas tran vos_after find vos at=115u
meas tran wp_before find wpa at=9u
meas tran wp_after find wpa at=115u
meas tran wn_before find wna at=9u
meas tran wn_after find wna at=115u
meas tran sv_before find v(xa.sv) at=9u
meas tran sv_after find v(xa.sv) at=115u
let vos_shift_mv = vos_after - vos_before
let wp_shift_mv = wp_after - wp_before
let wn_shift_mv = wn_after - wn_before
let offset_after_mv = vos_after
echo "vos_shift_mv = $&vos_shift_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "wp_shift_mv = $&wp_shift_mv"
echo "wn_shift_mv = $&wn_shift_mv"
set before = "$&sv_before"
set after = "$&sv_after"

alterparam rhold = 1
alterparam rshort = 1e15
alterparam cground = 1
alterparam svhold = $before
reset
ac lin 1 1 1
let rin = real(v(ina))
set rin_before = "$&rin"
alterparam svhold = $after
reset
ac lin 1 1 1
let rin_after_ohm = real(v(ina))
let rin_shift_ohm = rin_after_ohm - $rin_before
echo "rin_before_ohm = $rin_before"
echo "rin_after_ohm = $&rin_after_ohm"
echo "rin_shift_ohm = $&rin_shift_ohm"
.endc
.end
