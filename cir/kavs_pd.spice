* kavs_pd: power-down and precharge network of kavsleepamp (sg13_lv).
* Ports: VDD VSS EN PRE IBIAS VBP VBPC VBN VBNC LG O1 VPRE
* EN=0: lower-device gates off (VBP, LG to VDD; VBN, IBIAS, O1 to VSS) and the PMOS cascode gate
* on (VBPC to VSS), so every branch is off through its lower device; OUT is left high-impedance.
* VBNC is parked at VSS, not VDD: with the NMOS cascodes on, LG at VDD and O1 at VSS would join
* through the fold nodes and the input pair (a path of on devices); see the project's design review.
* The bias still starts, because VBP is an uncascoded copy of VBN and VBNC's own generator pulls
* it up; while PRE is high VBNC is boosted to VDD so the fold cascodes start on at once.
* PRE=1: O1 to VPRE (the stage-2 driver's replica VGS), so stage 2 starts at its quiescent point.
* Switches are 0.5u/0.5u: on-resistance far below the nodes' own impedance, leakage small at ff, 85 C.
.subckt kavs_pd VDD VSS EN PRE IBIAS VBP VBPC VBN VBNC LG O1 VPRE
* local inverters
XIP  ENB EN VDD VDD   sg13_lv_pmos w=0.5u l=0.5u
XIN  ENB EN VSS VSS   sg13_lv_nmos w=0.5u l=0.5u
XJP  PREB PRE VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XJN  PREB PRE VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* EN=0 parking
XSBP VBP  EN  VDD VDD sg13_lv_pmos w=0.5u l=0.5u     ; tail, stage-2 load and generator sources off
XSLG LG   EN  VDD VDD sg13_lv_pmos w=0.5u l=0.5u     ; load mirror off
XSBN VBN  ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; sinks and copies off
XSIB IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u    ; reference diode off, the bench current shunted
XSO1 O1   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; driver off, OUT high-impedance
XSPC VBPC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; PMOS cascodes parked on
XSNC VBNC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; NMOS cascodes parked off (no sleep path)
* PRE=1 (only while EN=1: the sequencer clears PRE with EN)
XBNC VBNC PREB VDD VDD sg13_lv_pmos w=0.5u l=0.5u    ; start boost: fold cascodes on at once
XPRE O1   PRE  VPRE VSS sg13_lv_nmos w=1u l=0.13u    ; precharge O1 (and Cc through Rz) to VPRE
.ends kavs_pd
