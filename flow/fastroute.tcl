# Metal2 is held mostly for pin access, because it is the only layer that reaches the cells'
# pins. With 0.3 on every layer, vertical runs stayed on Metal2 (Metal4 carried under 1% of the
# demand) and detailed routing began with 1,500 shorts and spacing faults there.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
