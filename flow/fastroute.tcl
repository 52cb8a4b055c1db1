# 0.3 in place of the platform's 0.05, so that global routing leaves fewer conflicts to
# detailed routing on the cells' tracks
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
