* ------------------------------------------------------------------------------
* guasm_ring.spice: NAND-enabled supply-controlled ring oscillator
* ------------------------------------------------------------------------------

.subckt guasm_ring vr vss1 ring_en vdd vss in inb

* Enable level
* ring_en reaches the NAND through an up-shifter on VR, so no clean-domain
* level sits on a ring gate.
xenable ring_en enable enableb vr vss1 vss1 vdd vss guasm_upshift

* Ring, one NAND and four inverters
* L = 0.4 um with a small MIM load keeps the slow-to-fast spread near 2.5 on
* the extracted core. At L = 0.15 um the MIM corner pushed the spread past the
* 2.95 that 220 to 650 MHz allows.
* gmid_nfet_01v8.csv brackets this length between its 0.15 and 0.5 um rows.
* Every NMOS body is VSS1, in the isolated p-well.
xnandp1 n1 enable vr vr   sky130_fd_pr__pfet_01v8 w=1.68 l=0.4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ same as an inverter PMOS
xnandp2 n1 n5     vr vr   sky130_fd_pr__pfet_01v8 w=1.68 l=0.4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ same as an inverter PMOS
xnandn1 n1 n5     nm vss1 sky130_fd_pr__nfet_01v8 w=1.68 l=0.4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ stack of two, half an inverter pull-down
xnandn2 nm enable vss1 vss1 sky130_fd_pr__nfet_01v8 w=1.68 l=0.4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two
xstage2 n1 n2 vr vss1 guasm_ring_inverter
xstage3 n2 n3 vr vss1 guasm_ring_inverter
xstage4 n3 n4 vr vss1 guasm_ring_inverter
xstage5 n4 n5 vr vss1 guasm_ring_inverter

* Node loads
* MIM 1.76 x 1.76 um (about 7.5 fF) on every node, set on the extracted core
* for equal margins to 220 MHz at ss, -40 C, 1.62 V and to 650 MHz at ff,
* -40 C, 1.98 V. A larger MIM share widens the spread.
xload1 n1 vss1 sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
xload2 n2 vss1 sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
xload3 n3 vss1 sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
xload4 n4 vss1 sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
xload5 n5 vss1 sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76

* Tap buffers
* Every node drives an identical first tap inverter, so the tap adds the same
* load everywhere. Only the one on n5 drives the level shifter.
xtap1 n1 spare1 vr vss1 guasm_ring_tap
xtap2 n2 spare2 vr vss1 guasm_ring_tap
xtap3 n3 spare3 vr vss1 guasm_ring_tap
xtap4 n4 spare4 vr vss1 guasm_ring_tap
xtap5 n5 inb    vr vss1 guasm_ring_tap
xtap6 inb in    vr vss1 guasm_ring_tap
.ends guasm_ring

.subckt guasm_ring_inverter a y vp vn
* Two fingers of 0.84 um each side, as drawn. Narrower fingers fall in the
* kit's narrow-width bins and cost df/dV at ss, 105 C, 1.98 V.
xp1 y a vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.1302 as=0.1302 pd=1.15 ps=1.15 $ two fingers, sets df/dV against the fastest corner
xp2 y a vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.1302 as=0.1302 pd=1.15 ps=1.15 $ finger of xp
xn1 y a vn vn sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1302 as=0.1302 pd=1.15 ps=1.15 $ two fingers, equal to the PMOS for df/dV
xn2 y a vn vn sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.1302 as=0.1302 pd=1.15 ps=1.15 $ finger of xn
.ends guasm_ring_inverter

.subckt guasm_ring_tap a y vp vn
xp y a vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1302 as=0.1302 pd=1.15 ps=1.15 $ shares the stage's diffusion strip, 75 ps into 5 fF at ss 1.62 V -40 C (delay_inv.csv)
xn y a vn vn sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1302 as=0.1302 pd=1.15 ps=1.15 $ shares the stage's diffusion strip
.ends guasm_ring_tap
