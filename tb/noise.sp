* Powvane output noise
.include ../spice/powvane.spice

* supply through 1 ohm, with the AC value that a noise input source needs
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

* one rppd unit alone, for the known answer of sqrt(4kTR)
Xunit unit 0 0 rppd w=1u l=77.6u b=0
Iunit 0 unit dc 0 ac 1

* die temperature as a node voltage
Bkelvin kelvin 0 v=temper+273.15

.control
* Keep noise in V^2/Hz, so that device contributions add and a negative one shows.
set sqrnoise
set filetype=ascii

* known answer
op
let kelvin = v(kelvin)
set kelvin = "$&kelvin"
noise v(unit) Iunit lin 1 1k 1k
let unit_ohm = sqrt(onoise_spectrum/inoise_spectrum)
let unit_nv = 1e9*sqrt(onoise_spectrum)
let unit_ratio = onoise_spectrum/(4*1.380649e-23*$kelvin*unit_ohm)
let unit_kohm = unit_ohm/1e3
echo "unit_kohm = $&unit_kohm"
echo "unit_noise_nv = $&unit_nv"
echo "unit_4ktr_ratio = $&unit_ratio"

* 0.5 V range, operating point
op
let vref05_v = v(vref)
echo "vref05_v = $&vref05_v"
if abs(vref05_v - 0.5) > 0.075
  echo "Error: VREF is $&vref05_v V on the 0.5 V range, outside 15% of nominal"
end

* 0.5 V range, density and contributions at 1 kHz
noise v(vref) Vsup lin 1 1k 1k 1
write noise05.raw
let noise05_1k_nv = 1e9*sqrt(onoise_spectrum)
echo "noise05_1k_nv = $&noise05_1k_nv"

* 0.5 V range, 0.1 to 10 Hz
noise v(vref) Vsup dec 20 0.1 10
let noise05_lf_uv = 1e6*sqrt(onoise_total)
echo "noise05_lf_uv = $&noise05_lf_uv"

* 0.8 V range, operating point
alter Rlow 1e12
alter Rhigh 10k
op
let vref08_v = v(vref)
echo "vref08_v = $&vref08_v"
if abs(vref08_v - 0.8) > 0.12
  echo "Error: VREF is $&vref08_v V on the 0.8 V range, outside 15% of nominal"
end

* 0.8 V range, density and contributions at 1 kHz
noise v(vref) Vsup lin 1 1k 1k 1
write noise08.raw
let noise08_1k_nv = 1e9*sqrt(onoise_spectrum)
echo "noise08_1k_nv = $&noise08_1k_nv"

* 0.8 V range, 0.1 to 10 Hz
noise v(vref) Vsup dec 20 0.1 10
let noise08_lf_uv = 1e6*sqrt(onoise_total)
echo "noise08_lf_uv = $&noise08_lf_uv"
.endc
.end
