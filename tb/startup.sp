* Powvane start-up trip point against the loop's own drive
.include ../spice/powvane.spice

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* EN high through 10 kohm
Ren en vdd 10k

* trim code 00, TRIM1 and TRIM0 through 10 kohm to VSS
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

* core alone, loop open at PG, which a source holds below VDD
Vopen vdd pg_open 0
Xopen vdd 0 pg_open va_open vb_open vat_open vbt_open vtap_open vtop_open trim1 trim0 pv_core

* start-up block alone on that VTOP, PG held at mid-supply
Vpg pg_held 0 {vdd/2}
Xsense vdd 0 pg_held vtop_open en pv_startup

* whole macro, closed loop, RSEL low through 10 kohm
* The injector is fed through a 0 V source so that its current can be read at the operating point.
Rlow rsel 0 10k
Vinj pg pg_inj 0
Xcore vdd 0 pg va vb vat vbt vtap vtop trim1 trim0 pv_core
Xamp vdd 0 vbt vat pg pg pv_amp
Xstart vdd 0 pg_inj vtop en pv_startup
Xselect vdd 0 rsel vtap vtop vref pv_select
Cload vref 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(vtop) v(va) v(vb) v(vref) i(Vinj) v(vtop_open) v(vat_open) v(vbt_open) i(Vpg)

* zero core current, and the closed loop at its operating point
op
let dvab = v(vb) - v(va)
let inj = i(Vinj)
let vref = v(vref)
wrdata closed.dat dvab inj vref

* sweep PG down through the open core, for the drive and the injector against VTOP
dc Vopen 0 0.8 1m
let vtop = v(vtop_open)
let drive = v(vbt_open) - v(vat_open)
let inj = -i(Vpg)
wrdata sweep.dat vtop drive inj
.endc
.end
