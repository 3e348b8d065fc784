# ==============================================================================
# fastroute.tcl : global routing layers and capacity
# ==============================================================================

# Global routing keeps 30% of each layer in reserve, where the platform keeps
# 5%, which leaves the detailed router room to converge.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
