*-----------------------------------------------------------------------
* guasm_header.spice  Matched PMOS supply headers for the ring
*-----------------------------------------------------------------------

.subckt guasm_header vdd1 vcal vr vss1 sel_vdd1 sel_cal vdd vss

* gate level shifters
xup_a  sel_vdd1  on_a  off_a  vdd1  vss1  vss  vdd  vss  guasm_upshift
xup_b  sel_cal   on_b  off_b  vcal  vss1  vss  vdd  vss  guasm_upshift

* gate drivers
xmpda  gate_a  on_a  vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=1.0   l=0.25  ad=0.30   as=0.30   pd=2.60  ps=2.60   $ L=0.25 for pA off-leakage while xpa is on
xmnda  gate_a  on_a  vss1  vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.15   as=0.15   pd=1.60  ps=1.60   $ pulls the gate to vss1 in under 1 ns
xmpdb  gate_b  on_b  vcal  vcal  sky130_fd_pr__pfet_01v8  w=1.0   l=0.25  ad=0.30   as=0.30   pd=2.60  ps=2.60   $ same as xmpda
xmndb  gate_b  on_b  vss1  vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.15   as=0.15   pd=1.60  ps=1.60   $ same as xmnda

* header from vdd1
* Eight 8 um fingers drop about 12 mV at 170 uA (ff, 1.98 V, 105 C) and
* keep the pair within 0.1 mV at 3 sigma. L=0.25 cuts the off-leakage with
* 1.98 V across at ff 105 C from about 116 nA/um at L=0.15 to about 8 pA/um.
* Each finger shares its source and drain with its neighbours or a dummy, so
* it carries half of each 0.31 um diffusion.
xpa1   vr      gate_a vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ one of eight, see above
xpa2   vr      gate_a vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ finger of xpa, see above
xpa3   vr      gate_a vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ finger of xpa, see above
xpa4   vr      gate_a vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ finger of xpa, see above
xpa5   vr      gate_a vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ finger of xpa, see above
xpa6   vr      gate_a vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ finger of xpa, see above
xpa7   vr      gate_a vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ finger of xpa, see above
xpa8   vr      gate_a vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ finger of xpa, see above

* header from vcal
* Every finger copies xpa in size and orientation.
xpb1   vr      gate_b vcal  vcal  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ matches xpa
xpb2   vr      gate_b vcal  vcal  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ matches xpa
xpb3   vr      gate_b vcal  vcal  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ matches xpa
xpb4   vr      gate_b vcal  vcal  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ matches xpa
xpb5   vr      gate_b vcal  vcal  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ matches xpa
xpb6   vr      gate_b vcal  vcal  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ matches xpa
xpb7   vr      gate_b vcal  vcal  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ matches xpa
xpb8   vr      gate_b vcal  vcal  sky130_fd_pr__pfet_01v8  w=8     l=0.25  ad=1.24   as=1.24   pd=8.31  ps=8.31   $ matches xpa

.ends guasm_header
