*------------------------------------------------------------------------------
* kavs_core.spice  -  the drawn core: bias generator and first stage
*------------------------------------------------------------------------------
.include kavs_bias.spice
.include kavs_fc.spice
.subckt kavs_core VDD VSS IBIAS INP INN O1 VBP VBPC VBN VBNC VPRE LG

XB  VDD VSS IBIAS VBP VBPC VBN VBNC VPRE kavs_bias
XF  VDD VSS INP INN O1 VBP VBPC VBN VBNC LG kavs_fc

.ends kavs_core
