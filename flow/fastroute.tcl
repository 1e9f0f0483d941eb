# Global-routing capacity of the controller's flow (flow/config.mk, FASTROUTE_TCL), in place of the
# kit's. Metal2 carries every pin's via and its 0.72 um min-area landing, so it keeps 10 % for wires
# and Metal3 half; the long runs go to Metal4 and 5. The kit's fastroute.tcl cuts each layer by 5 %:
# half the wire went on Metal2, Metal4/5 stayed empty, and the detailed router spent its passes on
# Metal2 shorts between wires and pin vias all over the core. doc/failures/flow_route_time.md.
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-Metal5 0.05
set_routing_layers -signal Metal2-Metal5
