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

.control
save v(vtop) v(vdd) v(xamp.fold_p)
save @n.xcopy.nsg13_lv_pmos[vds] @n.xcopy.nsg13_lv_pmos[vdss]
save @n.xamp.xtail.nsg13_lv_pmos[vds] @n.xamp.xtail.nsg13_lv_pmos[vdss]
save @n.xamp.xpair_p.nsg13_lv_pmos[vds] @n.xamp.xpair_p.nsg13_lv_pmos[vdss]
save @n.xamp.xsink_p3.nsg13_lv_nmos[vdss]
save @n.xamp.xcascode_n.nsg13_lv_nmos[vds] @n.xamp.xcascode_n.nsg13_lv_nmos[vdss]
save @n.xamp.xload_n.nsg13_lv_pmos[vds] @n.xamp.xload_n.nsg13_lv_pmos[vdss]

* Start from the supply ramp, because an operating point can land in the zero state.
tran 0.5u 200u 0 1u
let last = length(v(vdd)) - 1

* VDS over Vdsat at the end, in mV
let m12 = @n.xcopy.nsg13_lv_pmos[vds] - @n.xcopy.nsg13_lv_pmos[vdss]
let tail = @n.xamp.xtail.nsg13_lv_pmos[vds] - @n.xamp.xtail.nsg13_lv_pmos[vdss]
let pair = @n.xamp.xpair_p.nsg13_lv_pmos[vds] - @n.xamp.xpair_p.nsg13_lv_pmos[vdss]
let cascode = @n.xamp.xcascode_n.nsg13_lv_nmos[vds] - @n.xamp.xcascode_n.nsg13_lv_nmos[vdss]
let load = @n.xamp.xload_n.nsg13_lv_pmos[vds] - @n.xamp.xload_n.nsg13_lv_pmos[vdss]

* The sinks are stacks of three, so compare the whole stack's drop with the
* Vdsat of its foot, which sees the full gate drive.
let sink = v(xamp.fold_p) - @n.xamp.xsink_p3.nsg13_lv_nmos[vdss]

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
