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
* (NMOS off current is about 8 nA/um there, PMOS about 0.1 nA/um).  See "Design failures", items 3 and 4.
* Start: the generator also has a zero-current state (VBNC low, so the cascoded copy that makes VBP
* carries nothing).  A self-stopping kick leaves it: while VBP's copy XKP carries less than VBN's copy
* XKN, node k is low and XKK feeds VBNC; once the bias runs, XKP (0.25 uA) outweighs XKN (42 to 46
* nA) and k sits within 10 mV of VDD, shutting the kick (under 20 pA).  In the dead state VBN is high (IBIAS has nowhere to go),
* so the kick cannot stop there.  No PRE timing is involved.
* PRE=1: O1 to VPRE (the stage-2 driver's replica VGS), so stage 2 starts at its quiescent point.
.subckt kavs_pd VDD VSS EN PRE IBIAS VBP VBPC VBN VBNC LG O1 VPRE
* local inverter: two stacked NMOS, so the off NMOS under its high output leaks little
XIP  ENB EN VDD VDD   sg13_lv_pmos w=0.3u l=0.5u     ; drives only switch gates: small
XIN1 ENB EN ni VSS    sg13_lv_nmos w=0.3u l=1u       ; long and stacked: leaks little under ENB = VDD in sleep
XIN2 ni EN VSS VSS    sg13_lv_nmos w=0.3u l=1u       ; its stack partner
* EN=0 parking; 0.5u/0.5u switches: on-resistance far below the nodes' own impedance
XSBP VBP  EN  VDD VDD sg13_lv_pmos w=0.5u l=0.5u     ; tail, stage-2 load, generator sources off
XSPC VBPC EN  VDD VDD sg13_lv_pmos w=0.5u l=0.5u     ; load cascodes off
XSLG LG   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; load gate low, behind the off cascodes
XSBN VBN  ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; sinks and copies off
XSIB IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u    ; reference diode off, the bench current shunted
XSO1 O1   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; driver off, OUT high-impedance
XSNC VBNC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; fold cascodes off (no sleep path through the pair)
* start kick (see above); k parked high while EN=0, so the kick is off in sleep
XKS  k    EN   VDD VDD sg13_lv_pmos w=0.3u l=0.5u    ; parks k at VDD in sleep; only gates load it
XKP  k    VBP  VDD VDD sg13_lv_pmos w=1u l=2u        ; one PMOS unit: 0.25 uA once the bias runs
XKN  k    VBN  VSS VSS sg13_lv_nmos w=0.5u l=8u      ; 1/16 of an NMOS unit, long for little sleep leakage
XKK  VBNC k    VDD VDD sg13_lv_pmos w=0.15u l=4u     ; the kick: 1.1 to 2.6 uA into VBNC at 0.3 V over the corners, so VBNC does not overshoot far
* PRE=1 (only while EN=1: the sequencer clears PRE with EN)
XPRE O1   PRE  VPRE VSS sg13_lv_nmos w=1u l=0.13u    ; precharge O1 (and Cc through Rz) to VPRE
.ends kavs_pd
