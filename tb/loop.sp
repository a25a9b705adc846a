* Powvane loop gain, broken at the amplifier output
.include ../spice/powvane.spice

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* RSEL low through 10 kohm
Rlow rsel 0 10k

* EN high through 10 kohm
Ren en vdd 10k

* trim code 00, TRIM1 and TRIM0 through 10 kohm to VSS
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

* macro blocks, with the amplifier output taken apart from PG
Xcore vdd 0 pg va vb vat vbt vtap vtop trim1 trim0 pv_core
Xamp vdd 0 vbt vat out pg pv_amp
Xstart vdd 0 pg vtop en pv_startup
Xselect vdd 0 rsel vtap vtop vref pv_select

* load
Cload vref 0 2p

* loop break, a series voltage probe and a shunt current probe, both zero at DC
Vbreak out pg dc 0 ac 0
Ibreak 0 pg dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(pg) i(Vbreak)

* Run the transient that ngspice falls back on for 1 ms, not 10 us, because gmin and
* source stepping fail with the amplifier's fingers extracted one by one, and the loop
* takes far longer than 10 us to leave the state where the stepping stopped.
optran 1 1 1 1u 1m 0

* inject a voltage
alter Vbreak acmag=1
ac dec 20 1 100meg
let tv = -v(out)/v(pg)

* inject a current
alter Vbreak acmag=0
alter Ibreak acmag=1
ac dec 20 1 100meg
let ti = -i(Vbreak)/(i(Vbreak) + 1)

* combine both into the loop gain
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop.dat gain phase
.endc
.end
