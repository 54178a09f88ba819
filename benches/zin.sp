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
* every vector of the operating point, for tools/node_range.py
print all > nodes.txt
let vos_mv = (v(in) - v(vref))*1000
let iq_ua  = -i(vdd)*1e6
echo "vos_mv = $&vos_mv"
echo "iq_ua = $&iq_ua"
* the sweep ends on a whole decade so its points fall on 1 MHz and 100 kHz;
* the figures stop at 300 MHz
ac dec 20 1 1g
let zre = real(v(in))
let zmag = mag(v(in))
let zneg = -zre
meas ac rin_dc_ohm find zre at=1
meas ac zin_peak_ohm max zmag from=1 to=1meg
meas ac zneg_max max zneg from=1 to=300meg
let rin_max_ohm = zin_peak_ohm*rin_dc_ohm/abs(rin_dc_ohm)
let rin_re_min_ohm = 0 - zneg_max
echo "rin_max_ohm = $&rin_max_ohm"
echo "rin_re_min_ohm = $&rin_re_min_ohm"
.endc
.end
