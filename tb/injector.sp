* Powvane start-up injector at zero core current
.include ../spice/powvane.spice

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* VTOP from the core's R3 (640 kohm) at zero current, and PG held at mid-supply
Rtop vtop 0 640k
Vpg pg 0 {vdd/2}

* start-up block alone
Xstart vdd 0 pg vtop pv_startup

.control
save i(Vpg)

* injector current into PG
op
let inj_zero_ua = -1e6*i(Vpg)
echo "inj_zero_ua = $&inj_zero_ua"
.endc
.end
