* Start-up injector at zero core current and its trip point
.include ../spice/powvane.spice

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* VTOP from the core's R3 (640 kohm), and PG held at mid-supply
Vtop vdrive 0 0
Rtop vdrive vtop 640k
Vpg pg 0 {vdd/2}

* start-up block alone
Xstart vdd 0 pg vtop pv_startup

.control
save v(vtop) i(Vpg)

* zero core current
op
let inj_zero_ua = -1e6*i(Vpg)
echo "inj_zero_ua = $&inj_zero_ua"

* sweep VTOP up to find where the injector lets go
dc Vtop 0 1 0.005
let inj = -i(Vpg)
meas dc trip_v when inj=10n fall=1
let trip_frac = trip_v/0.8
echo "trip_frac = $&trip_frac"
.endc
.end
