gm/ID sweep of the 1.8 V core devices
*-----------------------------------------------------------------------
* gmid.sp  gm/ID sweep of the 1.8 V core devices
*-----------------------------------------------------------------------

.lib {{models}} {{process}}
.temp {{temp}}

*-----------------------------------------------------------------------
* Bias
*-----------------------------------------------------------------------

* The pfet sits at a grounded source with mirrored gate and drain, so
* one sweep source serves both devices.
vgs   gn  0   0
vds   dn  0   {{vds}}
egs   gp  0   gn  0  -1
eds   dp  0   dn  0  -1

*-----------------------------------------------------------------------
* Devices
*-----------------------------------------------------------------------

xn    dn  gn  0   0   sky130_fd_pr__nfet_01v8  w={{w}} l={{l}} ad={{ad}} as={{ad}} pd={{pd}} ps={{pd}}
xp    dp  gp  0   0   sky130_fd_pr__pfet_01v8  w={{w}} l={{l}} ad={{ad}} as={{ad}} pd={{pd}} ps={{pd}}

*-----------------------------------------------------------------------
* Sweep and dump
*-----------------------------------------------------------------------

.control
save @m.xn.msky130_fd_pr__nfet_01v8[id]   @m.xp.msky130_fd_pr__pfet_01v8[id]
save @m.xn.msky130_fd_pr__nfet_01v8[gm]   @m.xp.msky130_fd_pr__pfet_01v8[gm]
save @m.xn.msky130_fd_pr__nfet_01v8[gds]  @m.xp.msky130_fd_pr__pfet_01v8[gds]
save @m.xn.msky130_fd_pr__nfet_01v8[cgg]  @m.xp.msky130_fd_pr__pfet_01v8[cgg]
save @m.xn.msky130_fd_pr__nfet_01v8[cgso] @m.xp.msky130_fd_pr__pfet_01v8[cgso]
save @m.xn.msky130_fd_pr__nfet_01v8[cgdo] @m.xp.msky130_fd_pr__pfet_01v8[cgdo]
save @m.xn.msky130_fd_pr__nfet_01v8[cgbo] @m.xp.msky130_fd_pr__pfet_01v8[cgbo]
save @m.xn.msky130_fd_pr__nfet_01v8[vth]  @m.xp.msky130_fd_pr__pfet_01v8[vth]

dc vgs 0 {{vgs_stop}} {{vgs_step}}

let n_id   = @m.xn.msky130_fd_pr__nfet_01v8[id]
let n_gm   = @m.xn.msky130_fd_pr__nfet_01v8[gm]
let n_gds  = @m.xn.msky130_fd_pr__nfet_01v8[gds]
let n_cgg  = @m.xn.msky130_fd_pr__nfet_01v8[cgg]
let n_cgso = @m.xn.msky130_fd_pr__nfet_01v8[cgso]
let n_cgdo = @m.xn.msky130_fd_pr__nfet_01v8[cgdo]
let n_cgbo = @m.xn.msky130_fd_pr__nfet_01v8[cgbo]
let n_vth  = @m.xn.msky130_fd_pr__nfet_01v8[vth]
let p_id   = @m.xp.msky130_fd_pr__pfet_01v8[id]
let p_gm   = @m.xp.msky130_fd_pr__pfet_01v8[gm]
let p_gds  = @m.xp.msky130_fd_pr__pfet_01v8[gds]
let p_cgg  = @m.xp.msky130_fd_pr__pfet_01v8[cgg]
let p_cgso = @m.xp.msky130_fd_pr__pfet_01v8[cgso]
let p_cgdo = @m.xp.msky130_fd_pr__pfet_01v8[cgdo]
let p_cgbo = @m.xp.msky130_fd_pr__pfet_01v8[cgbo]
let p_vth  = @m.xp.msky130_fd_pr__pfet_01v8[vth]

set wr_singlescale
set wr_vecnames
wrdata {{output}} n_id n_gm n_gds n_cgg n_cgso n_cgdo n_cgbo n_vth p_id p_gm p_gds p_cgg p_cgso p_cgdo p_cgbo p_vth
.endc

.end
