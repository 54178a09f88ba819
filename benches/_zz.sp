* zin: input impedance and offset of coa
* ==============================================================================
* zin.sp              Input resistance and input offset voltage
* ==============================================================================

xdut  vdd 0 in outp outn ibias vref coa
vdd   vdd 0 {vdd}
iref  ibias 0 1u

* loop closed at DC through the inductor, outn grounded for AC
lfb   outn in 1e9
cfb   outn 0 1
eout  outp 0 vref 0 1

* test current
iin   0 in dc 0 ac 1

.control
op
let vos_mv = (v(in) - v(vref))*1000
echo "vos_mv = $&vos_mv"
ac dec 20 1 1meg
let zre = real(v(in))
let zmag = mag(v(in))
let zneg = -zre
meas ac rin_dc_ohm find zre at=1
meas ac zin_peak_ohm max zmag from=1 to=1meg
meas ac zneg_low max zneg from=1 to=1meg
let rin_max_ohm = zin_peak_ohm*rin_dc_ohm/abs(rin_dc_ohm)
echo "rin_max_ohm = $&rin_max_ohm"
ac dec 20 1meg 300meg
let zr = real(v(in))
meas ac fneg when zr=0 fall=1
meas ac fpos when zr=0 rise=1
meas ac zrmin min zr from=1meg to=300meg
let nz = -zr
meas ac nzmax max nz
meas ac fmin when nz=nzmax
let zneg = -real(v(in))
meas ac zneg_high max zneg from=1meg to=300meg
let rin_re_min_ohm = 0 - max(ac1.zneg_low, zneg_high)
echo "rin_re_min_ohm = $&rin_re_min_ohm"
.endc
.end
