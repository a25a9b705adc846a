* Powvane output over the supply range
.include ../spice/powvane.spice

* supply through 1 ohm, swept from 1.08 to 1.32 V
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* RSEL through 10 kohm to either rail
Rlow rsel 0 10k
Rhigh rsel vdd 1e12

* macro blocks, wired as in the top cell so that the injector current can be probed
Xcore vdd 0 pg va vb vat vbt vtap vtop pv_core
Xamp vdd 0 vbt vat pg pg pv_amp
Xstart vdd 0 pg vtop pv_startup
Xselect vdd 0 rsel vtap vtop vref pv_select
.probe i(Xstart,3)

* load
Cload vref 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(vref) xstart:pg#branch

* sweep the 0.5 V range
dc Vsup 1.08 1.32 0.01
let vref = v(vref)
wrdata line05.dat vref
meas dc inj05_a max xstart:pg#branch
let line_inj05_na = 1e9*inj05_a
echo "line_inj05_na = $&line_inj05_na"

* sweep the 0.8 V range
alter Rlow 1e12
alter Rhigh 10k
dc Vsup 1.08 1.32 0.01
let vref = v(vref)
wrdata line08.dat vref
meas dc inj08_a max xstart:pg#branch
let line_inj08_na = 1e9*inj08_a
echo "line_inj08_na = $&line_inj08_na"
.endc
.end
