* Powvane power-down and wake-up on EN
.include ../spice/powvane.spice

* Sequences, with EN through 10 kohm and 100 ns edges, and EN lowered at 460 us in each:
* 0 VDD steady, EN raised at 110 us
* 1 VDD ramped in 10 us with EN low, EN raised 100 us after the ramp
* 2 VDD ramped in 10 us with EN high, then EN low for 20 us three times, high at 210 us
* 3 EN high before VDD, which ramps from 10 us to 20 us
.param seq=0 rsel=0

* supply through 1 ohm
Vsup vsup 0 pwl(0 {seq == 0 ? vdd : 0} {seq == 3 ? 10u : 1n} {seq == 0 ? vdd : 0} {seq == 3 ? 20u : 10u} {vdd})
Rsup vsup vdd 1

* EN through 10 kohm
Ven ven 0 pwl(0 {seq >= 2 ? vdd : 0} 110u {seq >= 2 ? vdd : 0}
+ 110.1u {seq == 2 ? 0 : vdd} 130u {seq == 2 ? 0 : vdd} 130.1u {vdd} 150u {vdd}
+ 150.1u {seq == 2 ? 0 : vdd} 170u {seq == 2 ? 0 : vdd} 170.1u {vdd} 190u {vdd}
+ 190.1u {seq == 2 ? 0 : vdd} 210u {seq == 2 ? 0 : vdd} 210.1u {vdd} 460u {vdd} 460.1u 0)
Ren ven en 10k

* RSEL held at one rail through 10 kohm
Rlow rsel 0 {10k + rsel*1e12}
Rhigh rsel vdd {10k + (1-rsel)*1e12}

* trim code 00, TRIM1 and TRIM0 through 10 kohm to VSS
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

* macro blocks, wired as in the top cell so that the start-up currents can be probed
Xcore vdd 0 pg va vb vat vbt vtap vtop trim1 trim0 pv_core
Xamp vdd 0 vbt vat pg pg pv_amp
Xstart vdd 0 pg vtop en pv_startup
Xselect vdd 0 rsel vtap vtop vref pv_select
.probe i(Xstart,1) i(Xstart,3)

* load
Cload vref 0 2p

* solve with KLU, as the settle bench does
.options klu

* run past 110 us after EN falls, for the off current after 100 us of power-down
.tran 0.5u 575u 0 1u

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vsup) v(en) v(va) v(vb) i(Vsup) xstart:vdd#branch xstart:pg#branch

run
let vref = v(vref)
let supply = v(vsup)
let en = v(en)
let idd = -i(Vsup)
let inj = xstart:pg#branch
let start = xstart:vdd#branch
let dvab = v(vb) - v(va)
wrdata enable.dat vref supply en idd inj start dvab
.endc
.end
