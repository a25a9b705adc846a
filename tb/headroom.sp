* Powvane headroom of the mirror and the amplifier after start-up
.include ../spice/powvane.spice

* supply ramp through 1 ohm
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1

* RSEL low through 10 kohm
Rlow rsel 0 10k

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

* Copy M12 beside the core, because the devices of an extracted core lose their names.
* The copy has the same size, gate and source, and its drain follows VTOP.
Xcopy drain pg vdd vdd sg13_lv_pmos w=32u l=10u ng=4
Ecopy drain 0 vtop 0 1

* Copy the amplifier's tail, input pair, sink foot, output cascode and output load the same way,
* with the sizes of spice/pv_amp.spice. Every terminal follows its net through a source, so the
* copies load nothing.
Etail_g tail_g 0 pg 0 1
Etail_s tail_s 0 vdd 0 1
Etail_d tail_d 0 xamp.common 0 1
Xtail tail_d tail_g tail_s tail_s sg13_lv_pmos w=36u l=10u ng=18
Epair_g pair_g 0 vbt 0 1
Epair_s pair_s 0 xamp.common 0 1
Epair_d pair_d 0 xamp.fold_p 0 1
Xpair pair_d pair_g pair_s pair_s sg13_lv_pmos w=40u l=3u ng=8
Esink_g sink_g 0 xamp.sink_gate 0 1
Esink_d sink_d 0 xamp.sink_p2 0 1
Xsink sink_d sink_g 0 0 sg13_lv_nmos w=13.5u l=10u ng=9
Ecascode_g cascode_g 0 xamp.boost_n 0 1
Ecascode_s cascode_s 0 xamp.fold_n 0 1
Ecascode_d cascode_d 0 pg 0 1
Xcascode cascode_d cascode_g cascode_s 0 sg13_lv_nmos w=4u l=2u
Eload_g load_g 0 xamp.mirror 0 1
Eload_s load_s 0 vdd 0 1
Eload_d load_d 0 pg 0 1
Xload load_d load_g load_s load_s sg13_lv_pmos w=1u l=10u

.control
save v(vtop) v(vdd) v(xamp.fold_p)
save @n.xcopy.nsg13_lv_pmos[vds] @n.xcopy.nsg13_lv_pmos[vdss]
save @n.xtail.nsg13_lv_pmos[vds] @n.xtail.nsg13_lv_pmos[vdss]
save @n.xpair.nsg13_lv_pmos[vds] @n.xpair.nsg13_lv_pmos[vdss]
save @n.xsink.nsg13_lv_nmos[vdss]
save @n.xcascode.nsg13_lv_nmos[vds] @n.xcascode.nsg13_lv_nmos[vdss]
save @n.xload.nsg13_lv_pmos[vds] @n.xload.nsg13_lv_pmos[vdss]

* Start from the supply ramp, because an operating point can land in the zero state.
tran 0.5u 200u 0 1u
let last = length(v(vdd)) - 1

* VDS over Vdsat at the end, in mV
let m12 = @n.xcopy.nsg13_lv_pmos[vds] - @n.xcopy.nsg13_lv_pmos[vdss]
let tail = @n.xtail.nsg13_lv_pmos[vds] - @n.xtail.nsg13_lv_pmos[vdss]
let pair = @n.xpair.nsg13_lv_pmos[vds] - @n.xpair.nsg13_lv_pmos[vdss]
let cascode = @n.xcascode.nsg13_lv_nmos[vds] - @n.xcascode.nsg13_lv_nmos[vdss]
let load = @n.xload.nsg13_lv_pmos[vds] - @n.xload.nsg13_lv_pmos[vdss]

* The sinks are stacks of three, so compare the whole stack's drop with the
* Vdsat of its foot, which sees the full gate drive.
let sink = v(xamp.fold_p) - @n.xsink.nsg13_lv_nmos[vdss]

let m12_mv = 1e3*m12[last]
let tail_mv = 1e3*tail[last]
let pair_mv = 1e3*pair[last]
let sink_mv = 1e3*sink[last]
let cascode_mv = 1e3*cascode[last]
let load_mv = 1e3*load[last]
let vsd12_v = v(vdd)[last] - v(vtop)[last]
echo "m12_mv = $&m12_mv"
echo "tail_mv = $&tail_mv"
echo "pair_mv = $&pair_mv"
echo "sink_mv = $&sink_mv"
echo "cascode_mv = $&cascode_mv"
echo "load_mv = $&load_mv"
echo "vsd12_v = $&vsd12_v"
.endc
.end
