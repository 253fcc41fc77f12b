*------------------------------------------------------------------------------
* kavs_bias.spice  -  cascode bias generator with weak-inversion margin steps
*------------------------------------------------------------------------------
* Units: NMOS 2u/2u at 0.5 uA (IC about 0.6), PMOS 1u/2u at 0.25 uA.
* NMOS cascodes all at 0.125 uA/sq and L = 1u, as the fold cascodes.
.subckt kavs_bias VDD VSS IBIAS VBP VBPC VBN VBNC VPRE

* reference, its top lifted by a follower (FC-1)
XMN1C IBIAS VBNC xr   VSS  sg13_lv_nmos  w=8u   l=1u   ng=2   ; reference cascode, fold cascodes' density and length
XMN1  xr    VBN  VSS  VSS  sg13_lv_nmos  w=4u   l=2u   ng=2   ; 2 units = 1 uA, drain near the copies' V_x
XMNF  VDD   IBIAS VBN VSS  sg13_lv_nmos  w=0.5u l=8u          ; follower at 4 uA/sq: room for the reference cascode at ff, 85 C (RV-3); long: it sees VDD in sleep
XMNFS VBN   VBN  VSS  VSS  sg13_lv_nmos  w=2u   l=4u          ; follower load, half a unit (0.25 uA)
XCIB  VSS   IBIAS VSS VSS  sg13_lv_nmos  w=3u   l=4u          ; MOS cap about 0.1 pF: holds IBIAS down at EN (DR-9)

* VBP: cascoded copy into a PMOS diode
XMNPC VBP   VBNC xp   VSS  sg13_lv_nmos  w=4u   l=1u          ; cascode, at the fold cascodes' density
XMNP  xp    VBN  VSS  VSS  sg13_lv_nmos  w=2u   l=2u          ; 1 unit = 0.5 uA
XMPB  VBP   VBP  VDD  VDD  sg13_lv_pmos  w=2u   l=2u   ng=2   ; 2 PMOS units

* VBNC: diode step on a replica sink at its knee (n side)
XMPN  VBNC  VBP  VDD  VDD  sg13_lv_pmos  w=4u   l=2u   ng=4   ; 1 uA into the step
XMBN  VBNC  VBNC yn   VSS  sg13_lv_nmos  w=0.4u l=1u          ; 2.5 uA/sq, K = 20 over the cascodes at their length: weak inversion
XMRN  yn    VBN  VSS  VSS  sg13_lv_nmos  w=5.34u l=2u  ng=2   ; replica sink, 2.67 units: 75% of its current, near its knee; 3.5 sigma of mismatch from saturating

* VBL: replica of the load's gate line
XMNLC VBL   VBNC xl   VSS  sg13_lv_nmos  w=4u   l=1u          ; cascode: keeps the replica's ratio off VDD
XMNL  xl    VBN  VSS  VSS  sg13_lv_nmos  w=2u   l=2u          ; 1 unit = 0.5 uA
XMPL  VBL   VBL  VDD  VDD  sg13_lv_pmos  w=0.75u l=6u  ng=2   ; 4 uA/sq, the loads' density and length

* VBPC: diode step and flat drop on a replica load at its knee (p side)
XMNCC VBPC  VBNC xc   VSS  sg13_lv_nmos  w=8u   l=1u   ng=2   ; cascode: keeps the step's current off VDD; at 1.08 V it leaves saturation (RV-4)
XMNC  xc    VBN  VSS  VSS  sg13_lv_nmos  w=4u   l=2u   ng=2   ; 2 units = 1 uA
XMBP  VBPC  VBPC zp   VDD  sg13_lv_pmos  w=0.75u l=1u         ; 1.3 uA/sq, K = 16 over the load cascodes: weak inversion
XCPC  VDD   VBPC VDD  VDD  sg13_lv_pmos  w=2u   l=4u          ; MOS cap about 0.07 pF: holds VBPC within 1% as PRE releases O1
XRP1  zp    r1   VSS       rppd          w=0.5u l=86u         ; five segments, about 0.22 V in all:
XRP2  r1    r2   VSS       rppd          w=0.5u l=86u         ;   the part of the knee that does not track UT
XRP3  r2    r3   VSS       rppd          w=0.5u l=86u
XRP4  r3    r4   VSS       rppd          w=0.5u l=86u
XRP5  r4    yp   VSS       rppd          w=0.5u l=86u
XMRP  yp    VBL  VDD  VDD  sg13_lv_pmos  w=1.875u l=6u ng=5  ; replica load: 5 of XMPL's fingers at 2x its current, 80%, near its knee

* VPRE: replica VGS of the stage-2 driver
XMPV  VPRE  VBP  VDD  VDD  sg13_lv_pmos  w=2u   l=2u   ng=2   ; 0.5 uA
XMNV  VPRE  VPRE VSS  VSS  sg13_lv_nmos  w=0.5u l=8u          ; 1/16 of the driver at 1/16 of its current: its VGS

.ends kavs_bias
