* Powvane brown-out: the supply of the running macro dips to 0.5 V and returns
.include ../spice/powvane.spice

* The supply ramps in 10 us and holds for 90 us, five times the worst settling time at the corners.
* It then falls to 0.5 V in 2 us, stays there 18 us and returns in 2 us, at 122 us. Each edge is
* written as 20 straight pieces of 0.1 us, whose corners hold the solver's step on the edges to
* 0.1 us: with one piece an edge, steps of up to 1 us stop the run at some cold corners and dip
* times with "timestep too small" (see the failure notes).
.param rsel=0
Vsup vsup 0 pwl(0 0 10u {vdd} 100u {vdd}
+ 100.1u {vdd - 0.05*(vdd - 0.5)} 100.2u {vdd - 0.1*(vdd - 0.5)} 100.3u {vdd - 0.15*(vdd - 0.5)} 100.4u {vdd - 0.2*(vdd - 0.5)}
+ 100.5u {vdd - 0.25*(vdd - 0.5)} 100.6u {vdd - 0.3*(vdd - 0.5)} 100.7u {vdd - 0.35*(vdd - 0.5)} 100.8u {vdd - 0.4*(vdd - 0.5)}
+ 100.9u {vdd - 0.45*(vdd - 0.5)} 101.0u {vdd - 0.5*(vdd - 0.5)} 101.1u {vdd - 0.55*(vdd - 0.5)} 101.2u {vdd - 0.6*(vdd - 0.5)}
+ 101.3u {vdd - 0.65*(vdd - 0.5)} 101.4u {vdd - 0.7*(vdd - 0.5)} 101.5u {vdd - 0.75*(vdd - 0.5)} 101.6u {vdd - 0.8*(vdd - 0.5)}
+ 101.7u {vdd - 0.85*(vdd - 0.5)} 101.8u {vdd - 0.9*(vdd - 0.5)} 101.9u {vdd - 0.95*(vdd - 0.5)} 102.0u {vdd - 1*(vdd - 0.5)}
+ 120u 0.5
+ 120.1u {0.5 + 0.05*(vdd - 0.5)} 120.2u {0.5 + 0.1*(vdd - 0.5)} 120.3u {0.5 + 0.15*(vdd - 0.5)} 120.4u {0.5 + 0.2*(vdd - 0.5)}
+ 120.5u {0.5 + 0.25*(vdd - 0.5)} 120.6u {0.5 + 0.3*(vdd - 0.5)} 120.7u {0.5 + 0.35*(vdd - 0.5)} 120.8u {0.5 + 0.4*(vdd - 0.5)}
+ 120.9u {0.5 + 0.45*(vdd - 0.5)} 121.0u {0.5 + 0.5*(vdd - 0.5)} 121.1u {0.5 + 0.55*(vdd - 0.5)} 121.2u {0.5 + 0.6*(vdd - 0.5)}
+ 121.3u {0.5 + 0.65*(vdd - 0.5)} 121.4u {0.5 + 0.7*(vdd - 0.5)} 121.5u {0.5 + 0.75*(vdd - 0.5)} 121.6u {0.5 + 0.8*(vdd - 0.5)}
+ 121.7u {0.5 + 0.85*(vdd - 0.5)} 121.8u {0.5 + 0.9*(vdd - 0.5)} 121.9u {0.5 + 0.95*(vdd - 0.5)} 122.0u {0.5 + 1*(vdd - 0.5)})
Rsup vsup vdd 1

* RSEL held at one rail through 10 kohm
Rlow rsel 0 {10k + rsel*1e12}
Rhigh rsel vdd {10k + (1-rsel)*1e12}

* EN high through 10 kohm
Ren en vdd 10k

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

* run to 250 us after the supply is back, with the settle bench's largest step of 1 us
.tran 0.5u 372u 0 1u

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vref) v(va) v(vb) xstart:vdd#branch xstart:pg#branch

run
let vdd = v(vdd)
let vref = v(vref)
let inj = xstart:pg#branch
let start = xstart:vdd#branch
let dvab = v(vb) - v(va)
wrdata dip.dat vdd vref inj start dvab
.endc
.end
