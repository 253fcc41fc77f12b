* kavs_cs: common-source second stage of kavsleepamp (sg13_lv, cap_cmim, rppd).
* Ports: VDD VSS O1 OUT VBP
* 8 uA; the driver at 8 uA/sq (IC about 11) so that O1 = its VGS sits above the output-side NMOS
* cascode's floor even at ff, 85 C; gm2 is then 69 uS at tt.  Miller Cc with nulling
* Rz = (1 + CL/Cc)/gm2 = 31 kohm puts the zero on p2 ("Rz sweep", design review DR-10).
.subckt kavs_cs VDD VSS O1 OUT VBP
XMD  OUT O1 VSS VSS    sg13_lv_nmos w=2u l=2u ng=8     ; driver, 8 fingers of the VPRE replica (0.25u/2u)
XML2 OUT VBP VDD VDD   sg13_lv_pmos w=32u l=2u ng=32   ; 32 PMOS units = 8 uA
XRZ  O1 nz VSS rppd w=1u l=115u                        ; Rz about 30 kohm at 260 ohm/sq
XCC  nz OUT cap_cmim w=54.8u l=54.8u                   ; Cc about 4.5 pF at 1.5 fF/um2
.ends kavs_cs
