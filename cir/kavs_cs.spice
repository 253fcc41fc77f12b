*------------------------------------------------------------------------------
* kavs_cs.spice  -  class-AB common-source second stage (prototype)
*------------------------------------------------------------------------------
.subckt kavs_cs VDD VSS O1 OUT VBN VBNC EN AB
.param rbl=680u cab=24.5u rzl=55u
.param ccw=48.3u
.param mlw=16u mll=1u mlng=16
XMD  OUT  O1   VSS  VSS  sg13_lv_nmos  w=8u  l=8u  ng=8
XML2 OUT  PG   VDD  VDD  sg13_lv_pmos  w={mlw} l={mll}  ng={mlng}
XCAB O1   PG   cap_cmim  w={cab} l={cab}
XRB  PG   pd   VSS       rhigh  w=0.5u l={rbl}
* replica of the load at 1/8 of its current, always on while awake: PG's DC level
XRD  pd   pd   VDD  VDD  sg13_lv_pmos  w=2u   l=1u   ng=2
XRC  pd   VBNC xs   VSS  sg13_lv_nmos  w=2u   l=1u
XRS  xs   VBN  VSS  VSS  sg13_lv_nmos  w=4u   l=2u   ng=2
* tie of PG to pd from EN until AB
XIP  ABB  AB   VDD  VDD  sg13_lv_pmos  w=0.3u l=0.5u
XIN  ABB  AB   in   VSS  sg13_lv_nmos  w=0.3u l=1u
XIM  in   AB   VSS  VSS  sg13_lv_nmos  w=0.3u l=1u
XTP  PG   AB   pd   VDD  sg13_lv_pmos  w=1u   l=0.13u
XTN  PG   ABB  pd   VSS  sg13_lv_nmos  w=1u   l=0.13u
XSEN PG   EN   VDD  VDD  sg13_lv_pmos  w=0.5u l=0.5u
XRZ  O1   nz   VSS       rppd          w=1u  l={rzl}
XCC  nz   OUT  cap_cmim  w={ccw} l={ccw}
CWNZ nz   VSS  5f
CWO  OUT  VSS  10f
CWPG PG   VSS  5f
.ends kavs_cs
