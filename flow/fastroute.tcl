# Global routing capacity. The platform's script takes 20 % off every layer, and global routing then
# filled about half of met1 and met2 and left met3 and met4 nearly empty, so detailed routing started
# from 2500 violations. met1 and met2 are reduced further to move nets up.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
