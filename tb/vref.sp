* Powvane output, supply current and start-up state
.include ../spice/powvane.spice

* supply ramp through 1 ohm
.param ramp_us=10
Vsup vsup 0 pwl(0 0 {ramp_us*1u} {vdd})
Rsup vsup vdd 1

* RSEL low, then high at 200 us, through 10 kohm with 100 ns edges
Vsel vsel 0 pwl(0 0 200u 0 200.1u {vdd})
Rsel vsel rsel 10k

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

* solve with KLU, which halves the run time against Sparse with the same waveforms
.options klu

.control
save v(vref) v(va) v(vb) v(vtop) v(vdd) i(Vsup) xstart:vdd#branch xstart:pg#branch
tran 0.5u 400u 0 1u
let vab = v(vb) - v(va)
let vsd12 = v(vdd) - v(vtop)

* 0.5 V range
meas tran vref05_v avg v(vref) from=180u to=200u
meas tran idd_a avg i(Vsup) from=100u to=200u
meas tran inj_a avg xstart:pg#branch from=180u to=200u
meas tran istart_a avg xstart:vdd#branch from=180u to=200u
meas tran dvab_v avg vab from=180u to=200u
meas tran vsd12_v avg vsd12 from=180u to=200u

* 0.8 V range
meas tran vref08_v avg v(vref) from=380u to=400u

* figures in their units
let idd_ua = -1e6*idd_a
let inj_na = 1e9*inj_a
let istart_na = 1e9*istart_a
let dvab_mv = 1e3*dvab_v
let ratio = vref08_v/vref05_v
echo "idd_ua = $&idd_ua"
echo "inj_na = $&inj_na"
echo "istart_na = $&istart_na"
echo "dvab_mv = $&dvab_mv"
echo "ratio = $&ratio"
.endc
.end
