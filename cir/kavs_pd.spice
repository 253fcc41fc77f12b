* kavs_pd: power-down and precharge network of kavsleepamp (sg13_lv).
* Ports: VDD VSS EN PRE IBIAS VBP VBPC VBN VBNC LG O1 VPRE
* EN=0: every branch is off through a device whose gate is parked at its off rail:
*   VBP to VDD (tail, stage-2 load, generator sources), VBN and IBIAS to VSS (sinks, copies,
*   reference diode), O1 to VSS (driver; OUT is left high-impedance), VBNC to VSS (fold cascodes),
*   VBPC to VDD (load cascodes).  LG goes to VSS: the load's lower devices sit on behind their off
*   cascodes, so no NMOS drain of the fold sees VDD.
* Why not the plan's states (LG to VDD, VBNC to VDD, VBPC to VSS): with the fold cascodes on, LG at
* VDD and O1 at VSS join through the fold nodes and the input pair (a path of on devices); and with
* LG at VDD the off cascode-and-sink NMOS stack under it still leaked 96 nA at ff, 1.32 V, 85 C
* (NMOS off current is about 8 nA/um there, PMOS about 0.1 nA/um).  See docs/failures.md.
* Start: nothing waits on a parked cascode.  VBP is a cascoded copy of VBN whose cascode gate VBNC
* is boosted to VDD while PRE is high (PRE rises with EN), so every NMOS branch conducts at once;
* VBPC is pulled down by its own generator as soon as VBN is up.
* PRE=1: O1 to VPRE (the stage-2 driver's replica VGS), so stage 2 starts at its quiescent point.
.subckt kavs_pd VDD VSS EN PRE IBIAS VBP VBPC VBN VBNC LG O1 VPRE
* local inverters: two stacked NMOS each, so the off NMOS under a high output leaks little
XIP  ENB EN VDD VDD   sg13_lv_pmos w=0.3u l=0.5u
XIN1 ENB EN ni VSS    sg13_lv_nmos w=0.3u l=1u
XIN2 ni EN VSS VSS    sg13_lv_nmos w=0.3u l=1u
XJP  PREB PRE VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XJN1 PREB PRE nj VSS  sg13_lv_nmos w=0.3u l=1u
XJN2 nj PRE VSS VSS   sg13_lv_nmos w=0.3u l=1u
* EN=0 parking; 0.5u/0.5u switches: on-resistance far below the nodes' own impedance
XSBP VBP  EN  VDD VDD sg13_lv_pmos w=0.5u l=0.5u     ; tail, stage-2 load, generator sources off
XSPC VBPC EN  VDD VDD sg13_lv_pmos w=0.5u l=0.5u     ; load cascodes off
XSLG LG   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; load gate low, behind the off cascodes
XSBN VBN  ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; sinks and copies off
XSIB IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u    ; reference diode off, the bench current shunted
XSO1 O1   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; driver off, OUT high-impedance
XSNC VBNC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; fold cascodes off (no sleep path through the pair)
* PRE=1 (only while EN=1: the sequencer clears PRE with EN)
XBNC nk   PREB VDD VDD sg13_lv_pmos w=0.5u l=0.5u    ; start kick, on while PRE is high
XBNK VBNC VSS  nk  VDD sg13_lv_pmos w=0.15u l=30u    ; limits the kick to a fraction of a microamp, so VBNC sits
*                                                      just above its final value, not at VDD, when PRE falls
XPRE O1   PRE  VPRE VSS sg13_lv_nmos w=1u l=0.13u    ; precharge O1 (and Cc through Rz) to VPRE
.ends kavs_pd
