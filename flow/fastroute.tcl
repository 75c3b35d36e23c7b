# ------------------------------------------------------------------------------
# fastroute.tcl: global routing layers of the logic
# ------------------------------------------------------------------------------

# met1 and met2 are derated well beyond the platform's 0.2, which moves long
# nets up to met3 and met4 and leaves the detailed router about a third
# fewer violations to clean up in its first pass.
set_global_routing_layer_adjustment met1      0.6
set_global_routing_layer_adjustment met2      0.5
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
