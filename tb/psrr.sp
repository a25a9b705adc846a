* Powvane supply rejection
.include ../spice/powvane.spice

* supply through 1 ohm, 1 V of AC on the source
Vsup vsup 0 dc {vdd} ac 1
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

.control
* Run the transient that ngspice falls back on for 1 ms, not 10 us, because gmin and source
* stepping fail at slow_cold on the 0.8 V range, and a short fallback ends in a partial start.
optran 1 1 1 1u 1m 0

* Rejection is printed as 20*log10(|VREF|/|VDD|), so it is negative and better when more negative.
save v(vref) v(vdd)

* 0.5 V range, operating point
op
let vref05_v = v(vref)
echo "vref05_v = $&vref05_v"
if abs(vref05_v - 0.5) > 0.075
  echo "Error: VREF is $&vref05_v V on the 0.5 V range, outside 15% of nominal"
end

* 0.5 V range, rejection
ac dec 10 1 1meg
let psrr = db(v(vref)/v(vdd))
meas ac psrr05_10_db find psrr at=10
meas ac psrr05_1k_db find psrr at=1k
meas ac psrr05_100k_db find psrr at=100k

* 0.8 V range, operating point
alter Rlow 1e12
alter Rhigh 10k
op
let vref08_v = v(vref)
echo "vref08_v = $&vref08_v"
if abs(vref08_v - 0.8) > 0.12
  echo "Error: VREF is $&vref08_v V on the 0.8 V range, outside 15% of nominal"
end

* 0.8 V range, rejection
ac dec 10 1 1meg
let psrr = db(v(vref)/v(vdd))
meas ac psrr08_10_db find psrr at=10
meas ac psrr08_1k_db find psrr at=1k
meas ac psrr08_100k_db find psrr at=100k
.endc
.end
