# Global routing layers and capacity

# A third of each layer's capacity held back spreads the global routes, which
# leaves the detailed router less to repair than the platform's 5 %.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
