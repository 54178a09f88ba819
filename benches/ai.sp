* ai: open-loop current gain of coa
* ==============================================================================
* ai.sp               Open-loop DC current gain
* ==============================================================================

xdut  vdd 0 in outp outn ibias vref coa
vdd   vdd 0 {vdd}
iref  ibias 0 1u

* loop closed at DC through the inductor, outn grounded for AC
lfb   outn in 1e9
cfb   outn 0 1

* outp into a source at the reference level, current sensed
vsense outp op 0
eout  op 0 vref 0 1

iin   0 in dc 0 ac 1

.control
op
ac dec 10 1 10meg
let ai = mag(i(vsense))
meas ac ai_lin find ai at=1
let ai_db = 20*log10(ai_lin)
echo "ai_db = $&ai_db"
.endc
.end
