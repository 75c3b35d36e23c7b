*-----------------------------------------------------------------------
* guasm_upshift.spice  Clean-domain to rail-domain level up-shifter
*-----------------------------------------------------------------------

.subckt guasm_upshift in out outb vrail vss1 body vdd vss

* input complement
xmpi  inb   in    vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.25   ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ L=0.25 keeps off-leakage in pA at ff 105 C
xmni  inb   in    vss    vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15   ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ minimum, drives one gate (delay_inv.csv: 75 ps into 5 fF at ss 1.62 V -40 C)

* input pair
xmn1  outb  in    vss1   body   sky130_fd_pr__nfet_01v8  w=1.00  l=0.15   ad=0.29    as=0.29    pd=2.58  ps=2.58   $ overrides xmp1 with 1.61 V of drive
xmn2  out   inb   vss1   body   sky130_fd_pr__nfet_01v8  w=1.00  l=0.15   ad=0.29    as=0.29    pd=2.58  ps=2.58   $ matches xmn1

* cross-coupled loads
xmp1  outb  out   vrail  vrail  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25   ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ weak against xmn1, low off-leakage
xmp2  out   outb  vrail  vrail  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25   ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ matches xmp1

* power-up skew
* While vdd is down the pull-up holds outb at vrail and the keeper clamps out
* to vss1, so the shifter wakes up off. With vdd up the pull-up sees at most
* 0.37 V of drive and stays below a few nA.
xmpw  outb  vdd   vrail  vrail  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5    ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ outruns xmp1 at power-up, under 1 nA at ff 105 C once vdd is up
xmnk  out   outb  vss1   body   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15   ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ minimum, off before xmp2 turns on

.ends guasm_upshift
