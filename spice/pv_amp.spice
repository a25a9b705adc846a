* Error amplifier
.subckt pv_amp VDD VSS INP INN OUT PG

* mirror the tail from PG
XTAIL common PG VDD VDD sg13_lv_pmos w=36u l=10u ng=18 $ eighteen 2 um fingers at 1/16 of the M10 density, each pair of fingers a unit of about 0.17 uA

* sense the inputs
XPAIR_P fold_p INP common common sg13_lv_pmos w=40u l=3u ng=8 $ 120 um2 for 0.2 mV of threshold sigma, weak inversion for gm and a low VSG at slow_cold
XPAIR_N fold_n INN common common sg13_lv_pmos w=40u l=3u ng=8 $ same as XPAIR_P

* Take the sink bias from the tail through one finger on each input. The sinks
* then stop when a high input level cuts the pair off, so the output can't hold
* PG low with the core at full current.
XSPLIT_P sink_gate INP common common sg13_lv_pmos w=5u l=3u $ one pair finger, half a unit
XSPLIT_N sink_gate INN common common sg13_lv_pmos w=5u l=3u $ same as XSPLIT_P, so the differential part cancels

* fold into the sinks
XSINK_P1 fold_p sink_gate sink_p1 VSS sg13_lv_nmos w=13.5u l=10u ng=9 $ nine 1.5 um fingers for 4.5 units against 4 from the pair, three in series act as one 30 um sink of 405 um2
XSINK_P2 sink_p1 sink_gate sink_p2 VSS sg13_lv_nmos w=13.5u l=10u ng=9 $ middle of the stack, in triode by design
XSINK_P3 sink_p2 sink_gate VSS VSS sg13_lv_nmos w=13.5u l=10u ng=9 $ foot of the stack, in triode by design
XSINK_N1 fold_n sink_gate sink_n1 VSS sg13_lv_nmos w=13.5u l=10u ng=9 $ same as XSINK_P1
XSINK_N2 sink_n1 sink_gate sink_n2 VSS sg13_lv_nmos w=13.5u l=10u ng=9 $ same as XSINK_P2
XSINK_N3 sink_n2 sink_gate VSS VSS sg13_lv_nmos w=13.5u l=10u ng=9 $ same as XSINK_P3

* cascode the folding nodes
XCASCODE_P mirror boost_p fold_p VSS sg13_lv_nmos w=4u l=2u $ weak inversion keeps VGS low under the mirror at slow_cold
XCASCODE_N OUT boost_n fold_n VSS sg13_lv_nmos w=4u l=2u $ same as XCASCODE_P

* Boost each cascode with a common-source NMOS on its folding node, because the
* kit's NMOS has an Early voltage of only 2 to 4 V near 0.4 V of VDS and a plain
* cascode leaves the gain near 60 dB.
XBOOST_LEG_P boost_p PG VDD VDD sg13_lv_pmos w=1u l=10u $ about 50 nA, not matched
XBOOST_P1 boost_p fold_p boost_p1 VSS sg13_lv_nmos w=0.25u l=10u $ 0.25 um raises its VGS, so the folding node keeps the sinks 70 mV above Vdsat at fast_hot
XBOOST_P2 boost_p1 fold_p VSS VSS sg13_lv_nmos w=0.25u l=10u $ second half of a 20 um long booster
XBOOST_LEG_N boost_n PG VDD VDD sg13_lv_pmos w=1u l=10u $ same as XBOOST_LEG_P
XBOOST_N1 boost_n fold_n boost_n1 VSS sg13_lv_nmos w=0.25u l=10u $ same as XBOOST_P1
XBOOST_N2 boost_n1 fold_n VSS VSS sg13_lv_nmos w=0.25u l=10u $ same as XBOOST_P2

* load with a PMOS mirror
XLOAD_P mirror mirror VDD VDD sg13_lv_pmos w=1u l=10u $ half a unit left over from the sinks, near the M10 density so the mirror sits at the PG level
XLOAD_N OUT mirror VDD VDD sg13_lv_pmos w=1u l=10u $ same as XLOAD_P

* bias the sinks
XDIODE_SINK1 sink_gate sink_gate sink_diode1 VSS sg13_lv_nmos w=3u l=10u ng=2 $ two sink fingers at one unit for a 2:9 ratio
XDIODE_SINK2 sink_diode1 sink_gate sink_diode2 VSS sg13_lv_nmos w=3u l=10u ng=2 $ stacked like the sinks
XDIODE_SINK3 sink_diode2 sink_gate VSS VSS sg13_lv_nmos w=3u l=10u ng=2 $ stacked like the sinks
.ends
