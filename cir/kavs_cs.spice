*------------------------------------------------------------------------------
* kavs_cs.spice  -  class-AB common-source second stage, Miller Cc with nulling Rz
*------------------------------------------------------------------------------
* The PMOS load's gate PG is quasi-floating: XCAB couples O1's swings onto it,
* so that the load pulls up as hard as the driver lets go (the sampling array's
* kick, design review RV5-1, AR-1); at DC XRB holds it at pd, the gate of a
* replica of two load fingers at 1 uA, so the stage's quiescent current is
* 8 x 1 uA.  From EN until AB (the sequencer's READY), and always while PRE is
* high, the transmission gate XTP/XTN ties PG to pd: the wake settles in
* class A, and a user who ties AB high still gets PG reset at every PRE
* (review RVAB2-5).  Asleep XSEN parks PG at VDD, the load off.
.subckt kavs_cs VDD VSS O1 OUT VBN VBNC EN PRE AB

* driver and load, 8 uA
XMD  OUT  O1   VSS  VSS  sg13_lv_nmos  w=8u  l=8u  ng=8    ; 8 uA/sq: O1 = its VGS clears the NMOS cascode at ff, 85 C; long for gain at OUT = 0.3 V (FC-2)
XML2 OUT  PG   VDD  VDD  sg13_lv_pmos  w=16u l=1u  ng=16   ; 16 fingers at 0.5 uA: gate 16 um2, a quarter of 32u/2u's, so PG follows O1 by 0.84 to 0.87 (the model's fit) against 0.64 (kick overshoot 8.6 against 10.5% at ff, 85 C, item 51)

* PG's coupling and DC path
XCAB O1   PG   cap_cmim  w=24.5u l=24.5u                   ; about 0.9 pF, Cc/5 (AR-1): above PG's corner PG follows O1 by CAB/(CAB + Cgg)
XRB  PG   pd   VSS       rhigh         w=0.5u l=680u       ; about 2 Mohm (1.3 to 2.9 over the resistor corners and -40 to 85 C): PG's DC; with CAB multiplied by the loop, tau 1.2 to 2.7 us (the model's fit), long against a kick; not lower: a kick's charge through it returns as a slow tail (RVAB2-1); not higher: what it carries in a kick damps the overshoot ("Design failures", item 51)

* the replica that sets PG's DC level: two load fingers at 1 uA, on while awake
XRD  pd   pd   VDD  VDD  sg13_lv_pmos  w=2u  l=1u  ng=2    ; 2 of the load's 16 fingers: the load carries 8x its current
XRE  pd   EN   xe   VSS  sg13_lv_nmos  w=0.5u l=2u         ; off asleep: with pd at VDD the sink stack leaked 10 nA at ff, 85 C (RVAB2-7); long for leakage, its drop at 1 uA (tens of mV, estimated) inside the cascode's headroom
XRC  xe   VBNC xs   VSS  sg13_lv_nmos  w=2u  l=1u          ; cascode: the sink at the fold sinks' VDS, not at pd's (uncascoded, the stage ran hot enough to take the buffer gain to 73.7 dB at ff, 85 C)
XRS  xs   VBN  VSS  VSS  sg13_lv_nmos  w=4u  l=2u  ng=2    ; two NMOS units = 1 uA

* TIE = PRE or not AB; TIEB its complement.  Long, narrow: little leakage asleep
XPIP PREB PRE  VDD  VDD  sg13_lv_pmos  w=0.3u l=0.5u       ; PRE's inverter: minimum width, logic load only
XPIN PREB PRE  VSS  VSS  sg13_lv_nmos  w=0.3u l=2u         ; VDD across it asleep (PREB high): long
XNP1 TIE  AB   VDD  VDD  sg13_lv_pmos  w=0.3u l=0.5u       ; NAND(AB, PREB): on asleep, so short
XNP2 TIE  PREB VDD  VDD  sg13_lv_pmos  w=0.3u l=0.5u       ; its pair
XNN1 TIE  AB   nn   VSS  sg13_lv_nmos  w=0.3u l=1u         ; series pair: off asleep with TIE high, stacked
XNN2 nn   PREB VSS  VSS  sg13_lv_nmos  w=0.3u l=1u         ; its stack partner
XTIP TIEB TIE  VDD  VDD  sg13_lv_pmos  w=0.3u l=2u         ; off asleep with VDD across it (TIEB low): long
XTIN TIEB TIE  VSS  VSS  sg13_lv_nmos  w=0.3u l=1u         ; drives only the tie's PMOS gate
XTP  PG   TIEB pd   VDD  sg13_lv_pmos  w=1u  l=0.13u       ; the tie: both halves, as PG sits 0.58 to 0.98 V (the NMOS alone has 0.34 V of drive at ff)
XTN  PG   TIE  pd   VSS  sg13_lv_nmos  w=1u  l=0.13u       ; small: its charge at the release is 0.1 to 0.4 mV at OUT (RVAB2 wake runs)

* sleep: the load off
XSEN PG   EN   VDD  VDD  sg13_lv_pmos  w=0.5u l=0.5u       ; small: only holds PG (about 1 pF) at VDD; off awake, its leakage into PG is pA against 2 Mohm

* compensation: Rz near (1 + CL/Cc)/gm2_eff, gm2_eff the driver's and the coupled load's (RVAB-1)
XRZ  O1   nz   VSS       rppd          w=1u  l=55u         ; about 14 kohm: 36 kohm with class AB left 32 deg at ss, -40 C (RVAB-1)
XCC  nz   OUT  cap_cmim  w=51.6u l=51.6u                   ; about 4.0 pF at 1.5 fF/um2: the kick's time against its overshoot ("Design failures", item 51)

* wire loads: estimates, each for the metal2 length it assumes (about 0.1 fF/um)
CWNZ nz   VSS  5f    ; estimate, 50 um
CWO  OUT  VSS  10f   ; estimate, 100 um: driver, load and Cc to the pin
CWPG PG   VSS  5f    ; estimate, 50 um: load, XCAB, XRB, the tie and XSEN

.ends kavs_cs
