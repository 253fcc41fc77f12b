Design review: cases of the second review of the plan
=====================================================

Cases found by reading the plan and the specification, each checked here by the shortest
simulation that shows it, with what was done.  Only cases that held for the plan are entered.

Case 1: a sleeping buffer with OUT low joins VDD to VSS through the input pair
------------------------------------------------------------------------------

The plan parks LG and the NMOS cascode gate VBNC at VDD and O1 at VSS.  The reference-side NMOS
cascode is then on with its drain at VDD, so its fold node rises to about a threshold below VDD;
with the inputs at 0.3 V both PMOS inputs conduct, from that fold node through the tail node to the
other fold node, whose cascode is also on and ends at O1, held at VSS.  The off tail and sinks are
not in the path.  A buffer that sleeps with OUT near VDD cuts it at INN; one that sleeps with OUT
low does not.

Checked: the supply bench at ff, 1.32 V, 85 C, on a copy of the macro with the plan's states
(LG and VBNC to VDD, VBPC to VSS), drew 92.8 uA with OUT held at 0 V, 82.4 uA at 0.3 V and
1.87 uA at VDD, against 100 nA.  The case held.

Done: the power-down network parks VBNC at VSS (fold cascodes off), LG at VSS and VBPC at VDD (the
load's lower devices on behind off cascodes), so no drain of the fold sees VDD; the bias starts from
a self-stopping kick instead of parked-on cascodes.  The supply bench measures the disabled current
as a buffer with OUT held at 0 V, 0.3 V and VDD (INP at 0.3 V) and at 0 V and VDD (INP at 0 V), and
the specification's disabled-current row judges the worst: 76.6 nA.
