# Horizontal wiring moves from met1, which the cells' pins and rails crowd, to met3, which is
# nearly empty. With the platform's 0.2 on every layer the detailed router began with 2495
# violations, 1165 of them met1 shorts, and with 0.9 on met1 it began with 1207.
set_global_routing_layer_adjustment met1 0.9
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
