* Powvane start-up and settling after a supply ramp
.include ../spice/powvane.spice

* supply ramp through 1 ohm
.param ramp_us=10 rsel=0 cload=2p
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

* macro blocks, wired as in the top cell so that the start-up currents can be probed
Xcore vdd 0 pg va vb vat vbt vtap vtop trim1 trim0 pv_core
Xamp vdd 0 vbt vat pg pg pv_amp
Xstart vdd 0 pg vtop en pv_startup
Xselect vdd 0 rsel vtap vtop vref pv_select
.probe i(Xstart,1) i(Xstart,3)

* load
Cload vref 0 {cload}

* Solve with KLU, which halves the run time against Sparse with the same waveforms. Hold the
* truncation error tighter (trtol 1), because with the start-up drawn one run of the 1 ms ramp at
* tt with RSEL high stopped with a timestep too small at VDD, and a tighter step holds it.
.options klu trtol=1

* run to 250 us after the end of the ramp, 50 us past the settling limit
* Keep the largest step at 1 us. At 2 us and 5 us on the 1 ms ramp some runs stopped with a step too small.
.tran 0.5u {(ramp_us + 250)*1u} 0 1u

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vtop) v(va) v(vb) xstart:vdd#branch xstart:pg#branch

run
let vref = v(vref)
let inj = xstart:pg#branch
let vtop = v(vtop)
let start = xstart:vdd#branch
let dvab = v(vb) - v(va)
wrdata settle.dat vref inj vtop start dvab
.endc
.end
