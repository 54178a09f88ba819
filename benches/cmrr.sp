* cmrr: common-mode rejection of the output stage coa_gm
* ==============================================================================
* cmrr.sp             Differential and common-mode drive of the pair
* ==============================================================================

* Two equal copies: xd is driven differentially and xc in common mode.

vdd   vdd 0 {vdd}
vcm   cm 0 0.4

* ------------------------------------------------------------------------------
* Differential drive
* ------------------------------------------------------------------------------

ibd   ibd 0 1u
vdp   ipd cm dc 0 ac 0.5
vdm   imd cm dc 0 ac 0.5 180
xd    vdd 0 ipd imd opd ond ibd coa_gm
vopd  opd cmo 0
vond  ond cmo 0

* ------------------------------------------------------------------------------
* Common-mode drive
* ------------------------------------------------------------------------------

ibc   ibc 0 1u
vcp   icc cm dc 0 ac 1
xc    vdd 0 icc icc opc onc ibc coa_gm
vopc  opc cmo 0
vonc  onc cmo 0

vcmo  cmo 0 0.6

.control
op
ac dec 10 1 10meg
let ad = mag(i(vopd))
let ac_cm = mag(i(vopc))
meas ac ad_1 find ad at=1
meas ac ac_1 find ac_cm at=1
let cmrr_db = 20*log10(ad_1/ac_1)
echo "cmrr_db = $&cmrr_db"
.endc
.end
