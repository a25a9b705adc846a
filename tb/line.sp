* Powvane output over the supply range
.include ../spice/powvane.spice

* Supply through 1 ohm: start-up, then a slow ramp from 1.08 to 1.32 V on the
* 0.5 V range and back down on the 0.8 V range. A DC sweep restarts its first
* point from no solution and can land in a state that the ramps never reach.
Vsup vsup 0 pwl(0 0 10u 1.08 200u 1.08 1200u 1.32 1300u 1.32 2300u 1.08)
Rsup vsup vdd 1

* RSEL low, then high at 1250 us, through 10 kohm with 100 ns edges
Vsel vsel 0 pwl(0 0 1250u 0 1250.1u 1.32)
Rsel vsel rsel 10k

* EN high through 10 kohm
Ren en vdd 10k

* trim code 00, TRIM1 and TRIM0 through 10 kohm to VSS
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

* macro blocks, wired as in the top cell so that the injector current can be probed
Xcore vdd 0 pg va vb vat vbt vtap vtop trim1 trim0 pv_core
Xamp vdd 0 vbt vat pg pg pv_amp
Xstart vdd 0 pg vtop en pv_startup
Xselect vdd 0 rsel vtap vtop vref pv_select
.probe i(Xstart,3)

* load
Cload vref 0 2p

.control
save v(vref) xstart:pg#branch
tran 1u 2300u 0 2u

* 0.5 V range, on the rising ramp
meas tran vref05_max max v(vref) from=200u to=1200u
meas tran vref05_min min v(vref) from=200u to=1200u
meas tran inj05_a max xstart:pg#branch from=200u to=1200u

* 0.8 V range, on the falling ramp
meas tran vref08_max max v(vref) from=1300u to=2300u
meas tran vref08_min min v(vref) from=1300u to=2300u
meas tran inj08_a max xstart:pg#branch from=1300u to=2300u

* figures in their units
let dvref05_mv = 1e3*(vref05_max - vref05_min)
let dvref08_mv = 1e3*(vref08_max - vref08_min)
let line_inj05_na = 1e9*inj05_a
let line_inj08_na = 1e9*inj08_a
echo "dvref05_mv = $&dvref05_mv"
echo "dvref08_mv = $&dvref08_mv"
echo "line_inj05_na = $&line_inj05_na"
echo "line_inj08_na = $&line_inj08_na"
.endc
.end
