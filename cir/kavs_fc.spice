* kavs_fc: folded-cascode first stage of kavsleepamp (sg13_lv).
* Ports: VDD VSS INP INN O1 VBP VBPC VBN VBNC LG
* PMOS pair in one n-well tied to the tail (no body effect: 0.3 V input common mode at 1.08 V);
* common-centroid in intent (ABBA of the 4 fingers each).  INP drives the output side (fb),
* so INP to OUT is non-inverting through the inverting second stage.
* Tail 3.5 uA; each fold sink 4 uA >= the tail, so a fully steered pair never starves a cascode;
* each cascode branch carries 2.25 uA.  The load is a wide-swing cascode mirror, self-biased from
* its reference side: LG is the drain of the reference-side NMOS cascode.
.subckt kavs_fc VDD VSS INP INN O1 VBP VBPC VBN VBNC LG
XMT  tail VBP VDD VDD  sg13_lv_pmos w=14u l=2u ng=14   ; 14 PMOS units = 3.5 uA
XM1  fb INP tail tail  sg13_lv_pmos w=40u l=0.5u ng=4  ; W/L 80: weak inversion, gm/I about 29 /V at tt, gm1 about 50 uS
XM2  fa INN tail tail  sg13_lv_pmos w=40u l=0.5u ng=4  ; its pair
XMSA fa VBN VSS VSS    sg13_lv_nmos w=32u l=2u ng=16   ; 16 NMOS units = 4 uA, 64 um2 for matching and flicker noise
XMSB fb VBN VSS VSS    sg13_lv_nmos w=32u l=2u ng=16   ; its pair
XMCA LG VBNC fa VSS    sg13_lv_nmos w=20u l=1u ng=4    ; 2.25 uA at 0.11 uA/sq: weak inversion, low VDsat
XMCB O1 VBNC fb VSS    sg13_lv_nmos w=20u l=1u ng=4    ; its pair
XMLA xpa LG VDD VDD    sg13_lv_pmos w=18u l=2u ng=18   ; 2.25 uA at 0.0625 uA/sq (IC about 0.4), 36 um2 for matching and flicker noise
XMLB xpb LG VDD VDD    sg13_lv_pmos w=18u l=2u ng=18   ; its pair
XMPA LG VBPC xpa VDD   sg13_lv_pmos w=10u l=0.5u ng=2  ; reference-side cascode, 0.11 uA/sq; a small gate so VBPC settles fast
XMPB O1 VBPC xpb VDD   sg13_lv_pmos w=10u l=0.5u ng=2  ; output-side cascode, as XMPA
.ends kavs_fc
