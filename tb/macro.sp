* Powvane macro settling after a supply ramp
.include ../spice/powvane.spice

* supply ramp through 1 ohm
.param ramp_us=10 rsel=0
Vsup vsup 0 pwl(0 0 {ramp_us*1u} {vdd})
Rsup vsup vdd 1

* RSEL held at one rail through 10 kohm
Rlow rsel 0 {10k + rsel*1e12}
Rhigh rsel vdd {10k + (1-rsel)*1e12}

* EN high through 10 kohm
Ren en vdd 10k

* trim code 00, TRIM1 and TRIM0 through 10 kohm to VSS
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

* macro
Xmacro vdd 0 en rsel trim1 trim0 vref powvane

* load
Cload vref 0 2p

* solve with KLU and the truncation error of the settle bench
.options klu trtol=1

* run to 250 us after the end of the ramp, with the settle bench's largest step
.tran 0.5u {(ramp_us + 250)*1u} 0 1u

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xmacro.va) v(xmacro.vb) vsup#branch

run
let vref = v(vref)
let idd = -vsup#branch
let dvab = v(xmacro.vb) - v(xmacro.va)
wrdata macro.dat vref idd dvab
.endc
.end
