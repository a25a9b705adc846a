* Powvane output impedance
.include ../spice/powvane.spice

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* RSEL low through 10 kohm, moved to VDD for the 0.8 V range
Rlow rsel 0 10k
Rhigh rsel vdd 1e12

* EN high through 10 kohm
Ren en vdd 10k

* trim code 00, TRIM1 and TRIM0 through 10 kohm to VSS
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

* macro blocks, wired as in the top cell
Xcore vdd 0 pg va vb vat vbt vtap vtop trim1 trim0 pv_core
Xamp vdd 0 vbt vat pg pg pv_amp
Xstart vdd 0 pg vtop en pv_startup
Xselect vdd 0 rsel vtap vtop vref pv_select

* load
Cload vref 0 2p

* 1 A of AC into VREF, no DC
Iout 0 vref dc 0 ac 1

.control
* Run the transient that ngspice falls back on for 1 ms, not 10 us, because gmin and source
* stepping fail at slow_cold on the 0.8 V range, and a short fallback ends in a partial start.
optran 1 1 1 1u 1m 0

save v(vref) v(vtap) v(vtop)

* 0.5 V range, operating point
op
let vref05_v = v(vref)
echo "vref05_v = $&vref05_v"
if abs(vref05_v - 0.5) > 0.075
  echo "Error: VREF is $&vref05_v V on the 0.5 V range, outside 15% of nominal"
end

* 0.5 V range, impedance with the 2 pF load, and the drop across the tap gate
ac dec 10 1 1meg
let zout = mag(v(vref))/1e3
meas ac zout05_dc_kohm find zout at=1
meas ac zout05_1k_kohm find zout at=1k
let gate = mag(v(vref) - v(vtap))/1e3
meas ac gate05_kohm find gate at=1

* 0.8 V range, operating point
alter Rlow 1e12
alter Rhigh 10k
op
let vref08_v = v(vref)
echo "vref08_v = $&vref08_v"
if abs(vref08_v - 0.8) > 0.12
  echo "Error: VREF is $&vref08_v V on the 0.8 V range, outside 15% of nominal"
end

* 0.8 V range, impedance with the 2 pF load, and the drop across the top gate
ac dec 10 1 1meg
let zout = mag(v(vref))/1e3
meas ac zout08_dc_kohm find zout at=1
meas ac zout08_1k_kohm find zout at=1k
let gate = mag(v(vref) - v(vtop))/1e3
meas ac gate08_kohm find gate at=1
.endc
.end
