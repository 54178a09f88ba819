* loop: loop gain of coa as a unity-gain current follower
* ==============================================================================
* loop.sp             Phase margin by Middlebrook double injection
* ==============================================================================

* Two equal copies share one deck: xv takes the voltage injection and xi the
* current injection, so each needs only one AC run.

vdd   vdd 0 {vdd}
iref1 ibv 0 1u
iref2 ibi 0 1u

* ------------------------------------------------------------------------------
* Voltage injection
* ------------------------------------------------------------------------------

xv    vdd 0 inv opv onv ibv refv coa
vinjv jv onv dc 0 ac 1
vsenv jv inv 0
cinv  inv 0 200f
conv  onv 0 200f
copv  opv 0 200f
lopv  opv eopv 1e9
eopv  eopv 0 refv 0 1

* ------------------------------------------------------------------------------
* Current injection
* ------------------------------------------------------------------------------

xi    vdd 0 ini opi oni ibi refi coa
vinji ji oni dc 0 ac 0
vseni ji ini 0
iinji 0 ji dc 0 ac 1
cini  ini 0 200f
coni  oni 0 200f
copi  opi 0 200f
lopi  opi eopi 1e9
eopi  eopi 0 refi 0 1

.control
op
ac dec 40 1k 1g
let tv = -v(onv)/v(jv)
let ti = i(vinji)/i(vseni)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=1k
meas ac fu when tdb=0 fall=1
meas ac ph_u find tph at=fu
let pm_deg = 180 + ph_u
let gbw_mhz = fu/1e6
echo "pm_deg = $&pm_deg"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
