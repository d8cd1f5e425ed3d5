set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 is kept freer for the cells' pin access, where detailed routing's first pass left
# most of its spacing and short violations.
set_global_routing_layer_adjustment Metal2 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
