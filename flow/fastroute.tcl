# Metal2 carries the cell pin escapes, so global route gets only a fifth of its tracks and the
# long wiring moves up to Metal4 and Metal5.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.2

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
