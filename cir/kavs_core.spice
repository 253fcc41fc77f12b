* kavs_core: the drawn core of kavsleepamp: margin bias generator and folded-cascode first stage.
* Ports: VDD VSS IBIAS INP INN O1 VBP VBPC VBN VBNC VPRE LG
.include kavs_bias.spice
.include kavs_fc.spice
.subckt kavs_core VDD VSS IBIAS INP INN O1 VBP VBPC VBN VBNC VPRE LG
XB  VDD VSS IBIAS VBP VBPC VBN VBNC VPRE kavs_bias
XF  VDD VSS INP INN O1 VBP VBPC VBN VBNC LG kavs_fc
.ends kavs_core
