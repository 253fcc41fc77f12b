* ibias.inc: the bench's 1 uA bias input, a 1:1 PMOS mirror of kit devices (sg13_lv_pmos).
* Usage: X<name> vdd <ibias net> ibias_fix   (ion = 0 for "bias off").
* Its diode hangs from a separate bench supply VBB (same value as VDD), so only the mirror's
* output current, sourced from the macro's VDD, counts in the macro's supply current.
* The output has a real output impedance and compliance: it runs out of headroom as IBIAS
* nears VDD, so a bias that fails to start shows as IBIAS pinned high, not as an ideal source
* forcing any voltage.  With ion = 0 the diode's gate sits at VBB and the output device is off
* (its leakage still counts).
.subckt ibias_fix vdd ib ion=1
VBB  vbb 0 {vdd}
IREF g 0 {1u*ion}
XMFD g g vbb vbb sg13_lv_pmos w=2u l=2u     ; diode
XMFO ib g vdd vdd sg13_lv_pmos w=2u l=2u    ; output: 1 uA out of VDD into the macro's IBIAS
RFOFF g vbb 1e9                             ; holds the gate at VBB when IREF is zero
.ends ibias_fix
