* zv
xdut  vdd 0 in outp outn ibias vref coa
vdd   vdd 0 {vdd}
iref  ibias 0 1u
vfb   outn in 0
eout  outp 0 vref 0 1
ivr   0 xdut.vr dc 0 ac 1
.control
op
ac dec 20 1 1g
let zvr = mag(v(xdut.vr))
meas ac zpeak max zvr from=1 to=1g
meas ac fpeak when zvr=zpeak
let zin = mag(v(in))
.endc
.end
