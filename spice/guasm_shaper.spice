*-----------------------------------------------------------------------
* guasm_shaper.spice  Schmitt trigger and ring clock driver
*-----------------------------------------------------------------------

.subckt guasm_shaper in out vdd vss

* schmitt trigger
xmp1  pmid  in    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.2604  as=0.504   pd=1.99  ps=3.96  $ twice the NMOS stack to centre the thresholds
xmp2  sout  in    pmid  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.504   as=0.2604  pd=3.96  ps=1.99  $ matches xmp1
xmp3  pmid  sout  vss   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.126   as=0.126   pd=1.44  ps=1.44  $ feedback, gives 0.3 to 0.6 V of hysteresis
xmn2  sout  in    nmid  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.252   as=0.1302  pd=2.28  ps=1.15  $ stacked pair drives the clock driver gate
xmn1  nmid  in    vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.1302  as=0.252   pd=1.15  ps=2.28  $ matches xmn2
xmn3  nmid  sout  vdd   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.126   as=0.126   pd=1.44  ps=1.44  $ feedback, matches xmp3

* clock driver
* Two fingers a side about a shared output, so the PMOS fits the row.
xmpd1 out   sout  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.155   as=0.3     pd=1.31  ps=2.6   $ 2 um in all, 75 ps rise into 7 fF at ss -40 C 1.71 V
xmpd2 out   sout  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.155   as=0.3     pd=1.31  ps=2.6   $ finger of xmpd
xmnd1 out   sout  vss   vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.0775  as=0.15    pd=0.81  ps=1.6   $ 1 um in all, 54 ps fall into 7 fF at ss -40 C 1.71 V
xmnd2 out   sout  vss   vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.0775  as=0.15    pd=0.81  ps=1.6   $ finger of xmnd

.ends guasm_shaper
