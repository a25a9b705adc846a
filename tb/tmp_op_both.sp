* op of the macro blocks
.include ../spice/powvane.spice
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Rlow rsel 0 10k
Ren en vdd 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k
Xcore vdd 0 pg va vb vat vbt vtap vtop trim1 trim0 pv_core
Xamp vdd 0 vbt vat pg pg pv_amp
Xstart vdd 0 pg vtop en pv_startup
Xselect vdd 0 rsel vtap vtop vref pv_select
Cload vref 0 2p
.nodeset v(va)=0.35 v(vb)=0.35 v(vat)=0.28 v(vbt)=0.28 v(vtap)=0.49 v(vtop)=0.78 v(pg)={vdd-0.4}
.nodeset v(xamp.common)={vdd-0.45} v(xamp.fold_p)=0.33 v(xamp.fold_n)=0.33 v(xamp.sink_gate)=0.29 v(xamp.sink_p1)=0.05 v(xamp.sink_n1)=0.05 v(xamp.sink_p2)=0.02 v(xamp.sink_n2)=0.02 v(xamp.boost_p)=0.5 v(xamp.boost_n)=0.5 v(xamp.boost_p1)=0.05 v(xamp.boost_n1)=0.05 v(xamp.mirror)={vdd-0.45}
.options gminsteps=100 srcsteps=100 rshunt=1e12
.control
op
print v(pg) v(va) v(vb) v(vat) v(vbt) v(vtop) v(xamp.common) v(xamp.fold_p) v(xamp.fold_n) v(xamp.sink_gate) v(xamp.sink_p1) v(xamp.sink_p2) v(xamp.sink_n1) v(xamp.sink_n2) v(xamp.boost_p) v(xamp.boost_n) v(xamp.boost_p1) v(xamp.boost_n1) v(xamp.mirror) v(xcore.n2)
.endc
.end
