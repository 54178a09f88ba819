* sizer: figures of the schematic for the sizer's prediction check
* ==============================================================================
* sizer.sp            Inner currents, gains and impedances of coa
* ==============================================================================

* Device names exist only in the schematic, so this is not a sign-off bench.
* xdut is wired as the zin and ai benches are: outn closes the loop at DC
* through the inductor and is grounded for AC, outp sits at vref. xgm is the
* output stage alone, its outputs held at DC, for the output resistance.

vdd   vdd 0 {vdd}
iref  ibias 0 1u
xdut  vdd 0 in outp outn ibias vref coa
lfb   outn in 1e9
cfb   outn 0 1
vsense outp op 0
eout  op 0 vref 0 1
iin   0 in dc 0 ac 1

ibg   ibg 0 1u
vin   gin 0 0.4
vddg  vddg 0 {vdd}
xgm   vddg 0 gin gin gp gn ibg coa_gm
lgp   gp hold 1e9
lgn   gn hold 1e9
vhold hold 0 0.6
iout  0 gp dc 0 ac 0

.control
op
let iq_ua     = -i(vdd)*1e6
echo "iq_ua = $&iq_ua"
let vos_mv    = (v(in) - v(vref))*1000
echo "vos_mv = $&vos_mv"
let bias_p_v  = v(vdd) - v(xdut.wp)
let bias_n_v  = v(xdut.wn)
echo "bias_p_v = $&bias_p_v"
echo "bias_n_v = $&bias_n_v"
let i9  = abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[id])
let i10 = abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[id])
let i12 = abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8_lvt[id])
let i13 = abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8_lvt[id])
let ratio_p = i10/i9
let ratio_n = i13/i12
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
let gm5_gm6 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm7_gm8 = @m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "gm5_gm6 = $&gm5_gm6"
echo "gm7_gm8 = $&gm7_gm8"
let i5_ua = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let i6_ua = abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "i5_ua = $&i5_ua"
echo "i6_ua = $&i6_ua"

* the sweep ends on a whole decade past 1 MHz so a point falls on it
ac dec 20 1 10meg
let zre = real(v(in))
let zmag = mag(v(in))
meas ac rin_dc_ohm find zre at=1
meas ac rin_max_ohm max zmag from=1 to=1meg
echo "rin_max_ohm = $&rin_max_ohm"
let ai = mag(i(vsense))
meas ac ai_lin find ai at=1
let ai_db = 20*log10(ai_lin)
echo "ai_db = $&ai_db"

alter iin ac = 0
alter iout ac = 1
ac dec 10 1 10
let zout = mag(v(gp))
meas ac rout_mohm find zout at=1
let rout_mohm = rout_mohm/1e6
echo "rout_mohm = $&rout_mohm"
.endc
.end
