# Global route layers for timbre_ctrl
# The kit's own settings with M2 kept for pin access: the global router may
# fill 40% of M2's tracks instead of 75%, so straps move to M4 and the
# detailed router meets fewer M2 end-of-line conflicts.

# Set the layer capacities
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2 0.6

# Set the routing layers
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
