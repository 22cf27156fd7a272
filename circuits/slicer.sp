* ----------------------------------------------------------------------------
* slicer.sp  VY slicer with built-in threshold
* ----------------------------------------------------------------------------

.subckt slicer VYP VYN EN OUT VBN VBP VDD VSS

* enable
XMEBP  ENB   EN    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMEBN  ENB   EN    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* threshold reference
* ----------------------------------------------------------------------------
* RA - RB is a quarter of the supply. The threshold follows the supply rather
* than the bias current, whose spread over the corners is much wider.
XRT1   VDD   RA    VSS   rppd w=0.5u l=104u b=0
XRT2   RA    RB    VSS   rppd w=0.5u l=58u  b=0
XRT3   RB    RF    VSS   rppd w=0.5u l=69u  b=0
XMRS   RF    EN    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1

* hysteresis
* With OUT high these shunt the reference segment and the Y-path degeneration,
* so both paths fall near VY = +0.1 V instead of +0.3 V.
XRH1   RA    RH    VSS   rppd w=0.5u l=21.6u b=0  $ 58u || 21.6u leaves a twelfth of the divider
XMH1   RH    OUT   RB    VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  $ 1 kohm, a tenth of the shunt
* The switch's gate charge kicks RA and RB as OUT rises, which on a slow input
* turned OUT back low for 0.3 ns at ff_hot. The capacitors absorb the kick.
XCRA   RA    VSS   cap_cmim w=6u l=6u                $ 55 fF against 1.5 fF of overlap
XCRB   RB    VSS   cap_cmim w=6u l=6u                $ 55 fF against 1.5 fF of overlap

* ----------------------------------------------------------------------------
* cross path, compares NMOS(VYP) + PMOS(VYN) with the same pair at RA, RB
* ----------------------------------------------------------------------------
* At the low common modes of the slow corner no pair of one type conducts on
* both inputs, so VYP drives an NMOS and VYN a PMOS, each degenerated to its
* rail. Where the PMOS runs out of headroom this path only errs towards high.
XMNX   NXD   VYP   NXS   VSS  sg13_lv_nmos w=2u    l=0.3u  ng=1
XRNX   NXS   NF    VSS   rppd w=0.5u l=23u  b=0
XMPX   X     VYN   PXS   VDD  sg13_lv_pmos w=4u    l=0.3u  ng=2
XRPX   PH    PXS   VSS   rppd w=0.5u l=23u  b=0

* replicas at the reference
XMNR   X     RA    NRS   VSS  sg13_lv_nmos w=2u    l=0.3u  ng=1
XRNR   NRS   NF    VSS   rppd w=0.5u l=23u  b=0
XMPR   PRD   RB    PRS   VDD  sg13_lv_pmos w=4u    l=0.3u  ng=2
XRPR   PH    PRS   VSS   rppd w=0.5u l=23u  b=0

* rail switches
XMSN   NF    EN    VSS   VSS  sg13_lv_nmos w=4u    l=0.13u ng=2
XMSP   PH    ENB   VDD   VDD  sg13_lv_pmos w=8u    l=0.13u ng=2

* folding into X
XMM1   NXD   NXD   VDD   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=2
XMM2   X     NXD   VDD   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=2
XMM3   PRD   PRD   VSS   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1
XMM4   X     PRD   VSS   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1

* X load to the threshold of a replica inverter
* With the currents balanced X sits on the switching point of the X inverter,
* which keeps X fast and puts the decision at zero net current at every corner.
XMVP   VM    VM    VDD   VDD  sg13_lv_pmos w=1u    l=0.3u  ng=1
XMVN   VM    VM    VMS   VSS  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
XMVS   VMS   EN    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XRL    X     VM    VSS   rppd w=0.5u l=38u  b=0

* ----------------------------------------------------------------------------
* NMOS pair, compares VYP with VYN at high common mode
* ----------------------------------------------------------------------------
* Split tails of one and three units put its threshold below that of the
* cross path. With VYN below threshold all current goes to XMNA, so this path
* too only errs towards high where it lacks headroom.
XMNA   Y     VYP   SA    VSS  sg13_lv_nmos w=2u    l=0.3u  ng=1
XMNB   YD    VYN   SB    VSS  sg13_lv_nmos w=2u    l=0.3u  ng=1
XRD    SA    SB    VSS   rppd w=0.5u l=52u  b=0
XRH2   SA    SH    VSS   rppd w=0.5u l=22u  b=0  $ 52u || 22u moves the split to about 0.08 V
XMH2   SH    OUT   SB    VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  $ 1 kohm against 11 kohm
XMTA   SA    VBN   VSS   VSS  sg13_lv_nmos w=1u    l=0.5u  ng=1
XMTB   SB    VBN   VSS   VSS  sg13_lv_nmos w=3u    l=0.5u  ng=3
XMLD   YD    YD    VDD   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=2
XMLO   Y     YD    VDD   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=2
* both inputs low leaves Y high
XMYP   Y     VBP   VDD   VDD  sg13_lv_pmos w=0.5u  l=5u    ng=1

* ----------------------------------------------------------------------------
* decision and output
* ----------------------------------------------------------------------------
* X inverter, matched to the replica
XMIXP  XB    X     VDD   VDD  sg13_lv_pmos w=1u    l=0.3u  ng=1
XMIXN  XB    X     XBS   VSS  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
XMIXS  XBS   EN    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1

* high only when both paths and EN agree
XMOP1  Z1    XB    VDD   VDD  sg13_lv_pmos w=3u    l=0.13u ng=1
XMOP2  Z2    Y     Z1    VDD  sg13_lv_pmos w=3u    l=0.13u ng=1
XMOP3  Z     ENB   Z2    VDD  sg13_lv_pmos w=3u    l=0.13u ng=1
XMON1  Z     XB    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMON2  Z     Y     VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMON3  Z     ENB   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* output buffer
XMB1P  ZB    Z     VDD   VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMB1N  ZB    Z     VSS   VSS  sg13_lv_nmos w=0.7u  l=0.13u ng=1
XMB2P  OUT   ZB    VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=2
XMB2N  OUT   ZB    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1

* powered-down levels
XMXU   XB    EN    VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMYU   Y     EN    VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* wire loads
XCWRA  RA    VSS   cparasitic c=3f
XCWRB  RB    VSS   cparasitic c=3f
XCWSA  SA    VSS   cparasitic c=3f
XCWSB  SB    VSS   cparasitic c=3f

.ends slicer
