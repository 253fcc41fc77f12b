*------------------------------------------------------------------------------
* kavs_pd.spice  -  power-down parking, start kick, O1 precharge
*------------------------------------------------------------------------------
* EN=0: each branch off through a gate at its off rail; no path of on devices
* joins the rails (LG to VSS, not VDD: "Design failures", items 3 and 4).
.subckt kavs_pd VDD VSS EN PRE IBIAS VBP VBPC VBN VBNC LG O1 VPRE

* local inverter
XIP  ENB   EN   VDD  VDD  sg13_lv_pmos  w=0.3u l=0.5u   ; drives switch gates only
XIN1 ENB   EN   ni   VSS  sg13_lv_nmos  w=0.3u l=1u     ; stacked and long: little sleep leakage
XIN2 ni    EN   VSS  VSS  sg13_lv_nmos  w=0.3u l=1u     ; its stack partner

* EN=0 parking (on-resistance far below each node's own; NMOS small: their gates sit at VDD in sleep and leak)
XSBP VBP   EN   VDD  VDD  sg13_lv_pmos  w=0.5u l=0.5u   ; tail, stage-2 load, sources off
XSPC VBPC  EN   VDD  VDD  sg13_lv_pmos  w=0.5u l=0.5u   ; load cascodes off
XSLG LG    ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; load gate low, behind off cascodes
XSBN VBN   ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; sinks and copies off
XSIB IBIAS ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; reference and follower off, bias input shunted
XSO1 O1    ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; driver off, OUT high-impedance
XSNC VBNC  ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; fold cascodes off

* start kick: IBIAS into VBNC from EN until VBP's copy runs
* Source it from IBIAS: VBNC then never rises above the reference's top.
XKS  k     ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.5u   ; parks k low in sleep: the kick fires at EN
XKP  k     VBP  VDD  VDD  sg13_lv_pmos  w=1u   l=2u     ; one PMOS unit (0.25 uA saturated) against XKN: k high, the kick off
XKN  k     VBN  VSS  VSS  sg13_lv_nmos  w=0.15u l=10u  ; 1/67 of an NMOS unit: k rises as soon as VBP's copy runs
XKK  VBNC  k    IBIAS VDD sg13_lv_pmos  w=0.5u l=2u     ; the kick: small, so that VBNC does not overshoot far

* PRE=1: O1 to the driver's replica VGS
XPRE O1    PRE  VPRE VSS  sg13_lv_nmos  w=1u   l=0.13u  ; precharges O1, and Cc through Rz

* wire loads: estimates, each for the metal2 length it assumes (about 0.1 fF/um)
CWEN  EN   VSS  3f   ; estimate, 30 um
CWENB ENB  VSS  2f   ; estimate, 20 um
CWK   k    VSS  1f   ; estimate, 10 um
CWPRE PRE  VSS  3f   ; estimate, 30 um

.ends kavs_pd
