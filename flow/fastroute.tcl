#------------------------------------------------------------------------------
# fastroute.tcl  -  global routing layers and capacity for kavs_seq
#------------------------------------------------------------------------------
# FASTROUTE_TCL of flow/config.mk.  Signals on Metal2 to Metal5 (the
# platform's range); 30% of each layer's capacity held back so that the
# global route leaves the detailed router room.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
