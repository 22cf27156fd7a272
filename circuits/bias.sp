* ----------------------------------------------------------------------------
* bias.sp  constant-gm bias with start-up and precharge
* ----------------------------------------------------------------------------

.subckt bias EN VBN VBP VDD VSS

* enable buffers
XMIBP  ENB   EN    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMIBN  ENB   EN    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMIEP  ENI   ENB   VDD   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMIEN  ENI   ENB   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* supply header
* The reference and the VBN feed hang from a switched rail, so that powered
* down no NMOS of theirs sees the full supply (NMOS leaks about 40 times more
* than PMOS at ff_hot).
XMHDR  VDDI  ENB   VDD   VDD  sg13_lv_pmos w=16u   l=0.13u ng=4

* ----------------------------------------------------------------------------
* reference
* ----------------------------------------------------------------------------
* constant-gm core, 20 uA a branch
XMN1   N1    N1    VSS   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=2
XMN2   P1    N1    S2    VSS  sg13_lv_nmos w=16u   l=0.5u  ng=8
XRS    S2    VSS   VSS   rppd w=1u l=28u b=0
XMP3   P1    P1    VDDI  VDD  sg13_lv_pmos w=4u    l=0.5u  ng=2
XMP4   N1    P1    VDDI  VDD  sg13_lv_pmos w=4u    l=0.5u  ng=2

* start-up
* SU stays high until N1 reaches a running level, and XMS1 then sits at a few
* tens of mV of gate drive (under 0.1 % of the reference at ff_hot).
XMS1   P1    SU    VSS   VSS  sg13_lv_nmos w=0.5u  l=1u    ng=1
XMS2   SU    ENB   VDD   VDD  sg13_lv_pmos w=0.5u  l=2u    ng=1
XMS3   SU    N1    VSS   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=2

* ----------------------------------------------------------------------------
* mirrors
* ----------------------------------------------------------------------------
* VBN, five units
XMP5   VBN   P1    VDDI  VDD  sg13_lv_pmos w=10u   l=0.5u  ng=5
XMNB   VBN   VBN   VSS   VSS  sg13_lv_nmos w=5u    l=0.5u  ng=5

* VBP, four units, fed from the core so that it settles beside VBN
XMN6   VBP   N1    VSS   VSS  sg13_lv_nmos w=4u    l=0.5u  ng=4
XMPB   VBP   VBP   VDD   VDD  sg13_lv_pmos w=8u    l=0.5u  ng=4

* ----------------------------------------------------------------------------
* power-down and precharge
* ----------------------------------------------------------------------------
* clamps
XMDN1  N1    ENB   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMDSU  SU    ENB   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMDBN  VBN   ENB   VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
XMDBP  VBP   ENI   VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1

* gate precharge
* PN is charged to VDD and PP to VSS while powered down, and each shares its
* charge with VBN or VBP when EN rises. Both reservoirs are PMOS capacitors
* held in accumulation, whose gate current is far below that of an NMOS gate
* at the full supply. Their charge grows with the supply and the fast corner
* overshoots, which the square law of the mirror diodes pulls back quickly.
XMCPN  PN    ENI   VDD   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMSWN  VBN   ENB   PN    VDD  sg13_lv_pmos w=8u    l=0.13u ng=2
XCRN   VSS   PN    VSS   VSS  sg13_lv_pmos w=18u   l=3u    ng=6
XMCPP  PP    ENB   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMSWP  VBP   ENI   PP    VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
XCRP   PP    VDD   PP    PP   sg13_lv_pmos w=18u   l=3u    ng=9

* wire loads
XCWDI  VDDI  VSS   cparasitic c=5f
XCWPN  PN    VSS   cparasitic c=5f
XCWPP  PP    VSS   cparasitic c=5f

.ends bias
