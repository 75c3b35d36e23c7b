*-----------------------------------------------------------------------
* guasm_lvlshift.spice  Ring-domain to clean-domain level shifter
*-----------------------------------------------------------------------

.subckt guasm_lvlshift in inb out vdd vss vss1

* input pair, sources at vss1, bodies in the substrate
xmn1  x    in   vss1  vss   sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ twice xmp1, flips with 1.62 V of drive at ss -40 C, 1.3 fF input
xmn2  y    inb  vss1  vss   sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matches xmn1

* cross-coupled loads
xmp1  x    y    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum, the input pair must overpower it
xmp2  y    x    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ matches xmp1

* output buffer
* The buffer trips low on x because x rises more slowly than it falls, which
* keeps the output duty cycle within 55 percent.
xmpo  out  x    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ drives the shaper input
xmno  out  x    vss   vss   sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.10  ps=3.10  $ 1.5 times xmpo for the low trip point

.ends guasm_lvlshift
