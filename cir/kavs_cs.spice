*------------------------------------------------------------------------------
* kavs_cs.spice  -  common-source second stage, Miller Cc with nulling Rz
*------------------------------------------------------------------------------
.subckt kavs_cs VDD VSS O1 OUT VBP PRE EN

* driver and load, 8 uA
XMD  OUT  O1   VSS  VSS  sg13_lv_nmos  w=8u  l=8u  ng=8    ; 8 uA/sq: O1 = its VGS clears the NMOS cascode at ff, 85 C; long for gain at OUT = 0.3 V (FC-2)
XML2 OUT  VBP  VDD  VDD  sg13_lv_pmos  w=32u l=2u  ng=32   ; 32 PMOS units = 8 uA

* compensation: Rz = (1 + CL/Cc)/gm2 puts the zero on p2 (DR-10)
XRZ  O1   nz   VSS       rppd          w=1u  l=140u        ; about 36 kohm: a little above (1 + CL/Cc)/gm2 for the driver's gate load
XCC  nz   OUT  cap_cmim  w=54.8u l=54.8u                   ; about 4.5 pF at 1.5 fF/um2

* wire loads: estimates, each for the metal2 length it assumes (about 0.1 fF/um)
CWNZ nz   VSS  5f    ; estimate, 50 um
CWO  OUT  VSS  10f   ; estimate, 100 um: driver, load and Cc to the pin

.ends kavs_cs
