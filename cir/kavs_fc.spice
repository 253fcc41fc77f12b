*------------------------------------------------------------------------------
* kavs_fc.spice  -  folded-cascode first stage, wide-swing mirror load
*------------------------------------------------------------------------------
* INP drives the output side (fb): INP to OUT is non-inverting through stage 2.
.subckt kavs_fc VDD VSS INP INN O1 VBP VBPC VBN VBNC LG

* tail and input pair (one n-well, tied to the tail)
XMT  tail VBP  VDD  VDD   sg13_lv_pmos  w=14u l=2u   ng=14   ; 14 PMOS units = 3.5 uA
XM1  fb   INP  tail tail  sg13_lv_pmos  w=40u l=0.5u ng=4    ; W/L 80: weak inversion, gm1 about 50 uS
XM2  fa   INN  tail tail  sg13_lv_pmos  w=40u l=0.5u ng=4    ; its pair

* fold sinks and NMOS cascodes
XMSA fa   VBN  VSS  VSS   sg13_lv_nmos  w=16u l=2u   ng=8    ; 8 units = 4 uA >= the tail; 32 um2 for offset and flicker
XMSB fb   VBN  VSS  VSS   sg13_lv_nmos  w=16u l=2u   ng=8    ; its pair
XMCA LG   VBNC fa   VSS   sg13_lv_nmos  w=18u l=1u   ng=3    ; 2.25 uA at 0.125 uA/sq: weak inversion; L = 1u, as the reference cascode
XMCB O1   VBNC fb   VSS   sg13_lv_nmos  w=18u l=1u   ng=3    ; its pair

* wide-swing PMOS mirror load, self-biased from its reference side (LG)
XMLA xpa  LG   VDD  VDD   sg13_lv_pmos  w=3.375u l=6u ng=9  ; 2.25 uA at 4 uA/sq: strong inversion (FC-1, FC-4); 20 um2: its gate leaks in sleep
XMLB xpb  LG   VDD  VDD   sg13_lv_pmos  w=3.375u l=6u ng=9  ; its pair
XMPA LG   VBPC xpa  VDD   sg13_lv_pmos  w=13.5u l=0.5u ng=9  ; reference-side cascode, 0.08 uA/sq: weak inversion; narrow: it leaks in sleep
XMPB O1   VBPC xpb  VDD   sg13_lv_pmos  w=13.5u l=0.5u ng=9  ; output-side cascode, as XMPA

.ends kavs_fc
