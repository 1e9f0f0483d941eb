# Controller global-route capacities

# Metal2 keeps 10 % of its capacity for wires and Metal3 half, because every pin's via and its min-area
# landing sit on Metal2. With the kit's 5 % cut the detailed router spent its passes on Metal2 shorts.
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-Metal5 0.05
set_routing_layers -signal Metal2-Metal5
