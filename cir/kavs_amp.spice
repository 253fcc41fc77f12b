*------------------------------------------------------------------------------
* kavs_amp.spice  -  the analog macro: core, second stage, power-down
*------------------------------------------------------------------------------
.include kavs_core.spice
.include kavs_cs.spice
.include kavs_pd.spice
* AB: class-AB enable, driven by the sequencer's READY.  Low (and while PRE is
* high) the second stage's load gate is tied to its replica level (class A);
* high it follows O1's swings (class AB), for the sampling array's kick.
.subckt kavs_amp VDD VSS IBIAS INP INN OUT EN PRE AB BIAS_OK

XC  VDD VSS IBIAS INP INN O1 VBP VBPC VBN VBNC VPRE LG kavs_core
XS  VDD VSS O1 OUT VBN VBNC EN PRE AB kavs_cs
XP  VDD VSS EN PRE IBIAS VBP VBPC VBN VBNC LG O1 VPRE BIAS_OK kavs_pd
XW  VSS O1 VBP VBPC VBN VBNC LG VPRE IBIAS INP INN kavs_wires

.ends kavs_amp

* wire loads between blocks: estimates, each for the metal2 length it assumes
* (about 0.1 fF/um); the core's own nets get theirs from extraction.  A subcircuit
* of its own, so that a bench can build the macro at deck level and probe the core.
.subckt kavs_wires VSS O1 VBP VBPC VBN VBNC LG VPRE IBIAS INP INN
CWO1  O1    VSS  10f   ; estimate, 100 um: core edge to the driver and the PRE switch
CWBP  VBP   VSS  11f   ; estimate, 110 um: drawn for a route to the stage-2 load, the parking switch, the kick and the flag; stage 2 no longer takes VBP, kept as an upper estimate until the macro is drawn
CWBPC VBPC  VSS  5f    ; estimate, 50 um: to the parking switch
CWBN  VBN   VSS  6f    ; estimate, 60 um: to the parking switch, the kick and the flag; stage 2's replica sink now too, not re-estimated until the macro is drawn
CWBNC VBNC  VSS  5f    ; estimate, 50 um: to the parking switch and the kick; stage 2's replica cascode now too, not re-estimated until the macro is drawn
CWLG  LG    VSS  5f    ; estimate, 50 um: to the parking switch
CWPRE VPRE  VSS  5f    ; estimate, 50 um: to the PRE switch
CWIB  IBIAS VSS  5f    ; estimate, 50 um: to the parking switch and the kick
CWIP  INP   VSS  10f   ; estimate, 100 um: macro pin to the pair
CWIN  INN   VSS  10f   ; estimate, 100 um: macro pin to the pair
.ends kavs_wires
