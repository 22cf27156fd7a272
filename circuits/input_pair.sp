* ----------------------------------------------------------------------------
* input_pair.sp  AC-coupled resistively loaded input pair
* ----------------------------------------------------------------------------

.subckt input_pair INP INN VXP VXN VXC VBN VDD VSS

* gate bias
* The drop across XRGB is kept near 20 mV. The coupling capacitors' common-mode
* charge flows through it at enable, and a deeper drop settles too slowly.
XRGB   VDD   GB    VSS   rppd w=0.5u l=1.5u b=0
XMGB   GB    VBN   VSS   VSS  sg13_lv_nmos w=2u l=0.5u ng=2

* coupling
XCCP   GP    INP   cap_cmim w=40u l=40u
XCCN   GN    INN   cap_cmim w=40u l=40u
XRBP   GB    GP    VSS   rppd w=0.5u l=3u b=0
XRBN   GB    GN    VSS   rppd w=0.5u l=3u b=0

* pair and tail
XM1    VXP   GP    TAIL  VSS  sg13_lv_nmos w=48u l=0.13u ng=8
XM2    VXN   GN    TAIL  VSS  sg13_lv_nmos w=48u l=0.13u ng=8
XMT    TAIL  VBN   VSS   VSS  sg13_lv_nmos w=104u l=0.5u ng=52

* loads
XRLP   VDD   VXP   VSS   rppd w=2u l=4.1u b=0
XRLN   VDD   VXN   VSS   rppd w=2u l=4.1u b=0

* output common mode
XRAP   VXP   VXC   VSS   rppd w=0.5u l=48u b=0
XRAN   VXN   VXC   VSS   rppd w=0.5u l=48u b=0
XCXC   VXC   VSS   cap_cmim w=10u l=10u

* wire loads
XCWGB  GB    VSS   cparasitic c=5f
XCWGP  GP    VSS   cparasitic c=5f
XCWGN  GN    VSS   cparasitic c=5f
XCWXP  VXP   VSS   cparasitic c=5f
XCWXN  VXN   VSS   cparasitic c=5f
XCWT   TAIL  VSS   cparasitic c=5f

.ends input_pair
