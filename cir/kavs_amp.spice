* kavs_amp: the kavsleepamp analog macro: core, second stage, power-down.
* Ports: VDD VSS IBIAS INP INN OUT EN PRE
.include kavs_core.spice
.include kavs_cs.spice
.include kavs_pd.spice
.subckt kavs_amp VDD VSS IBIAS INP INN OUT EN PRE
XC  VDD VSS IBIAS INP INN O1 VBP VBPC VBN VBNC VPRE LG kavs_core
XS  VDD VSS O1 OUT VBP kavs_cs
XP  VDD VSS EN PRE IBIAS VBP VBPC VBN VBNC LG O1 VPRE kavs_pd
.ends kavs_amp
