*------------------------------------------------------------------------------
* drive.inc  -  the benches' logic drive and signal source
*------------------------------------------------------------------------------
* What the macro's pins meet in use, in kit devices and plain elements, so that
* no bench feeds EN, PRE or INP from an ideal source (design review FC-6).
*
* kavs_inv   one inverter, the size of a small standard-cell inverter
* kavs_drv   two of them (a buffer): a logic output (a dac_bridge or a PWL)
*            in, a real CMOS edge out onto the macro's EN or PRE pin
* kavs_src   the signal source at INP: an ideal voltage behind a real source
*            impedance
*
* Usage:  X<name> <drive supply> <gnd> <logic in> <pin> kavs_drv
*         X<name> <ideal source node> <INP> <gnd> kavs_src
* A bench that measures the macro's supply current hangs kavs_drv from a supply
* of its own, so that only the macro counts.

* --- one inverter: n 0.5/0.13, p 1/0.13 (p twice n: about equal edges) ---
.subckt kavs_inv vdd vss a y
XMP y a vdd vdd sg13_lv_pmos w=1u   l=0.13u   ; minimum length, a standard cell's
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum length, a standard cell's
.ends kavs_inv

* --- buffer: two inverters, the route to the macro's pin ---
* Measured in the wake bench: 10-90% edges at the macro's EN of 140 ps (ff,
* 85 C) to 250 ps (ss, -40 C), 0.2 to 0.4 ns after the logic's 50% point.
.subckt kavs_drv vdd vss a y
X1  vdd vss a  ab kavs_inv
X2  vdd vss ab y  kavs_inv
CWY y   vss 10f   ; estimate: 100 um of route from the logic to the macro's pin
.ends kavs_drv

* --- signal source at INP ---
* 10 kohm: the Thevenin resistance of what feeds a SAR driver's input, the
* series resistor of an anti-alias RC or a resistive sensor divider, or the
* output resistance of the previous stage.  The input pair's gates draw no DC
* current worth a microvolt through it; what it exposes is the charge that the
* pair's gate capacitance takes and gives back while the tail turns on, the
* kick fires and PRE lets O1 go, which an ideal source would swallow.
* Measured in the wake bench (tt, 1.2 V, 27 C): INP moves 3.6 mV about 0.3 us
* after EN and is back within 0.1 uV at the end; settled OUT within 0.1 uV of
* the same bench with ideal sources.
* 20 fF: estimate, 200 um of route from the source to the macro's INP pin.
.subckt kavs_src vin inp vss
RS  vin inp 10k
CWI inp vss 20f   ; estimate: 200 um of route
.ends kavs_src
