* Powvane start-up injector at zero core current, and the power-down pull-up's leakage
.include ../spice/powvane.spice

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* EN high through 10 kohm
Ren en vdd 10k

* VTOP from the core's R3 (640 kohm) at zero current, and PG held at mid-supply
Rtop vtop 0 640k
Vpg pg 0 {vdd/2}

* start-up block alone
Xstart vdd 0 pg vtop en pv_startup

* Hold a second copy released, with VTOP at VDD and PG at its running level, so that
* its PG current is the pull-up's leakage less the released injector's, below 1 pA.
Vrun pg_run 0 {vdd-0.45}
Xrun vdd 0 pg_run vdd en pv_startup

.control
save i(Vpg) i(Vrun)

* injector current into PG, and the leakage out of PG
op
let inj_zero_ua = -1e6*i(Vpg)
let pullup_leak_na = 1e9*i(Vrun)
echo "inj_zero_ua = $&inj_zero_ua"
echo "pullup_leak_na = $&pullup_leak_na"
.endc
.end
