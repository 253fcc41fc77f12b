*------------------------------------------------------------------------------
* ibias.inc  -  the benches' 1 uA bias input, a 1:1 PMOS mirror
*------------------------------------------------------------------------------
* Usage:  X<name> vdd <ibias net> ibias_fix   (ion = 0: bias off)
* Kit devices, so the output has a real impedance and compliance: a bias that
* fails to start shows as IBIAS pinned high, not as an ideal source forcing it.
.subckt ibias_fix vdd ib ion=1
EBB  vbb 0 vdd 0 1                          ; follows VDD, ramps too (RV-9); its current is not the macro's
IREF g 0 {1u*ion}
XMFD g g vbb vbb sg13_lv_pmos w=2u l=2u     ; diode, on VBB: only XMFO's current counts in the macro's supply
XMFO ib g vdd vdd sg13_lv_pmos w=2u l=2u    ; output: 1 uA out of VDD into the macro's IBIAS; off with ion = 0, its leakage counts
RFOFF g vbb 1e9                             ; holds the gate at VBB when IREF is zero
.ends ibias_fix

* --- the same mirror, its reference current set by a control voltage ---
* Usage:  X<name> vdd <ibias net> <ctl> ibias_ctl   (1 V on ctl = 1 uA)
* For benches that ramp the bias input, bring it late or interrupt it.
.subckt ibias_ctl vdd ib ctl
EBB  vbb 0 vdd 0 1                          ; follows VDD, as in ibias_fix
GREF g 0 ctl 0 1u                           ; the reference current, 1 uA per volt on ctl
XMFD g g vbb vbb sg13_lv_pmos w=2u l=2u     ; diode, on VBB
XMFO ib g vdd vdd sg13_lv_pmos w=2u l=2u    ; output: into the macro's IBIAS
RFOFF g vbb 1e9                             ; holds the gate at VBB when the reference is zero
.ends ibias_ctl
