Gate delay and slew of the inverter and NAND2
*-----------------------------------------------------------------------
* delay.sp  Gate delay and slew of the inverter and NAND2
*-----------------------------------------------------------------------

.lib {{models}} {{process}}
.temp {{temp}}
.option method=gear

*-----------------------------------------------------------------------
* Cells
*-----------------------------------------------------------------------

* Every device carries its own unshared source and drain, 0.29 um long.
.param diff=0.29

.subckt inv a y vdd vss wn=0.42 wp=0.84
xmp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 ad={diff*wp} as={diff*wp} pd={2*(wp+diff)} ps={2*(wp+diff)}
xmn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={diff*wn} as={diff*wn} pd={2*(wn+diff)} ps={2*(wn+diff)}
.ends

.subckt nand2 a b y vdd vss wn=0.42 wp=0.84
xmpa y    a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 ad={diff*wp} as={diff*wp} pd={2*(wp+diff)} ps={2*(wp+diff)}
xmpb y    b  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 ad={diff*wp} as={diff*wp} pd={2*(wp+diff)} ps={2*(wp+diff)}
xmna y    a  mid  vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={diff*wn} as={diff*wn} pd={2*(wn+diff)} ps={2*(wn+diff)}
xmnb mid  b  vss  vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={diff*wn} as={diff*wn} pd={2*(wn+diff)} ps={2*(wn+diff)}
.ends

*-----------------------------------------------------------------------
* Supply and stimulus
*-----------------------------------------------------------------------

vdd    vdd   0  {{supply}}
vramp  ramp  0  pulse(0 {{supply}} {{edge}} {{ramp}} {{ramp}} {{width}} {{period}})

*-----------------------------------------------------------------------
* Drivers, gates under test and loads
*-----------------------------------------------------------------------

{{circuits}}

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.save {{saves}}
.tran {{step}} {{stop}}

{{measures}}

.end
