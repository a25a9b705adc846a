* Powvane output over temperature
.include ../spice/powvane.spice

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* RSEL through 10 kohm to either rail
Rlow rsel 0 10k
Rhigh rsel vdd 1e12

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

* Start the sweep near the running state, because at ff with bcs passives and 25 C
* gmin and source stepping both fail and ngspice falls back to a transient.
.nodeset v(va)=0.35 v(vb)=0.35 v(vat)=0.28 v(vbt)=0.28 v(vtap)=0.49 v(vtop)=0.78 v(pg)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xcore.n2) xstart:pg#branch

* Sweep outwards from 25 C on each range, because a sweep that starts from
* no solution at -40 C fails to converge at ff with wcs passives and 1.32 V.
* 0.5 V range, hot then cold
dc temp 25 105 5
let vref05 = v(vref)
let vds2 = v(xcore.n2)
let inj = xstart:pg#branch
dc temp 25 -40 -5
let vref05 = v(vref)
let vds2 = v(xcore.n2)
let inj = xstart:pg#branch

* 0.8 V range, hot then cold
alter Rlow 1e12
alter Rhigh 10k
dc temp 25 105 5
let vref08 = v(vref)
let vref05 = dc1.vref05
let vds2 = dc1.vds2
let inj = dc1.inj
wrdata tc_hot.dat vref05 vref08 vds2 inj
dc temp 25 -40 -5
let vref08 = v(vref)
let vref05 = dc2.vref05
let vds2 = dc2.vds2
let inj = dc2.inj
wrdata tc_cold.dat vref05 vref08 vds2 inj
.endc
.end
