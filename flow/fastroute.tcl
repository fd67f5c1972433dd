# Global routing: 30 % of each layer's capacity held back from the global router (the
# platform's own file holds back 5 %), so that its guides leave the detailed router room
# ("closing", "ihp-sg13g2", second item), on the platform's signal layers Metal2 to Metal5.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
