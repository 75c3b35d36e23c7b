*-----------------------------------------------------------------------
* guasm_shaper.spice  Schmitt trigger and ring clock driver
*-----------------------------------------------------------------------

.subckt guasm_shaper in out vdd vss

* schmitt trigger
xmp1  pmid  in    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ twice the NMOS stack to centre the thresholds
xmp2  sout  in    pmid  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ matches xmp1
xmp3  pmid  sout  vss   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ feedback, gives 0.3 to 0.6 V of hysteresis
xmn2  sout  in    nmid  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ stacked pair drives the clock driver gate
xmn1  nmid  in    vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matches xmn2
xmn3  nmid  sout  vdd   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ feedback, matches xmp3

* clock driver
xmpd  out   sout  vdd   vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ 75 ps rise into 7 fF at ss -40 C 1.71 V
xmnd  out   sout  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ 54 ps fall into 7 fF at ss -40 C 1.71 V

* wire load
cw_pmid  pmid  vss  0.2f
cw_nmid  nmid  vss  0.2f
cw_sout  sout  vss  0.5f

.ends guasm_shaper
