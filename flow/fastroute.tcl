# ----------------------------------------------------------------------------
# fastroute.tcl
# Global routing layers and capacity
# ----------------------------------------------------------------------------
# The global router plans with 70 % of each signal layer's tracks, so that
# the detailed router finds room beside every planned route.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
