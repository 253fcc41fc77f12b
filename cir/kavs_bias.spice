* kavs_bias: margin bias generator of kavsleepamp (sg13_lv, rppd).
* Ports: VDD VSS IBIAS VBP VBPC VBN VBNC VPRE
* IBIAS: 1 uA sourced in by the bench (tb/ibias.inc) or the host chip.
* Units: NMOS unit 2u/2u (0.25 uA at VBN, weak inversion, IC about 0.3);
*        PMOS unit 1u/2u (0.25 uA at VBP, IC about 3).  Ratios are unit fingers
*        ("The current mirror", section "The fix: unit devices").
* Every cascoded lower device has a matching reference-side cascode
* ("Cascode and wide-swing mirrors", section "Match the reference side, then size by measurement").
* Cascode source V_x = VDS of a replica lower device in triode (MRN at half its saturated current)
* + the step of a diode (MBN) over the cascodes' density ("The drop the lower device did not
* need", section "The cost is in the bias").  MBN runs near strong inversion, so the step is more
* than UT ln K and was sized by measurement: the bias bench's margin over a replica's knee.
* The PMOS side (VBPC: MRP, MBP) is built the same way.
.subckt kavs_bias VDD VSS IBIAS VBP VBPC VBN VBNC VPRE
* --- NMOS reference: IBIAS into a cascoded diode; VBN is its gate line ---
XMN1C IBIAS VBNC xr VSS sg13_lv_nmos w=8u l=1u ng=4     ; reference-side cascode, about the fold cascodes' density (0.125 uA/sq)
XMN1  xr IBIAS VSS VSS  sg13_lv_nmos w=8u l=2u ng=4     ; 4 NMOS units = 1 uA, gate tied to the branch top
XRBN  IBIAS VBN VSS rppd w=0.5u l=10u                   ; gate-line isolation, about 5 kohm; lets power-down pull VBN and IBIAS apart
* --- VBP: cascoded NMOS copy of IBIAS into a PMOS diode ---
* (uncascoded, this copy read 1.43 uA: weak-inversion NMOS at 0.75 V against 0.22 V of VDS)
XMNPC VBP VBNC xp VSS   sg13_lv_nmos w=4u l=1u ng=2     ; cascode, at XMN1C's density
XMNP  xp VBN VSS VSS    sg13_lv_nmos w=4u l=2u ng=2     ; 2 units = 0.5 uA: half the width, half the sleep leakage of this stack
XMPB  VBP VBP VDD VDD   sg13_lv_pmos w=2u l=2u ng=2     ; 2 PMOS units = 0.5 uA; VBP feeds the tail, stage-2 load and the generator
* --- VBNC: PMOS source, diode MBN on a replica lower device MRN ---
XMPN  VBNC VBP VDD VDD  sg13_lv_pmos w=4u l=2u ng=4     ; 4 PMOS units = 1 uA into the generator
XMBN  VBNC VBNC yn VSS  sg13_lv_nmos w=1u l=6u          ; 6 uA/sq, 53 x the fold cascodes' density: the margin step (V_x about 0.21 V at tt)
XMRN  yn VBN VSS VSS    sg13_lv_nmos w=16u l=2u ng=8    ; replica lower device, 8 units (2 uA saturated) at 1 uA: in triode at half its current, and still so if VBP undershoots
* --- VBPC: NMOS sink, diode MBP on a replica lower PMOS MRP ---
XMNCC VBPC VBNC xc VSS  sg13_lv_nmos w=4u l=1u ng=2     ; cascode, at XMN1C's density
XMNC  xc VBN VSS VSS    sg13_lv_nmos w=4u l=2u ng=2     ; 2 units = 0.5 uA out of the generator (the stack sees VDD in sleep)
XMBP  VBPC VBPC yp VDD  sg13_lv_pmos w=1u l=16u         ; 8 uA/sq, 71 x the load cascodes' density: V_x,p about 0.36 V at tt, long so as to clear the load's knee (gds within 2x) by 50 mV at ss, -40 C
XMRP  yp VBP VDD VDD    sg13_lv_pmos w=3u l=2u ng=3     ; replica lower PMOS, 3 units (0.75 uA saturated) at 0.5 uA
* --- VPRE: replica VGS of the stage-2 driver at 1/8 of its current ---
XMPV  VPRE VBP VDD VDD  sg13_lv_pmos w=4u l=2u ng=4     ; 4 PMOS units = 1 uA (stage-2 load is 32 units = 8 uA)
XMNV  VPRE VPRE VSS VSS sg13_lv_nmos w=0.25u l=2u       ; one finger of the driver (8 x 0.25u/2u)
.ends kavs_bias
