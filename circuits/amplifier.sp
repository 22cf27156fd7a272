* ----------------------------------------------------------------------------
* amplifier.sp  detector amplifier with offset-cancellation loop
* ----------------------------------------------------------------------------

.subckt amplifier DP DN VYP VYN VYC OUT EN RST D1P D1N D2P D2N D3P D3N VBN VBP
+ VDD VSS

* ----------------------------------------------------------------------------
* input pair and tails
* ----------------------------------------------------------------------------
XM1   VYN   DP    SP    VSS  sg13_lv_nmos w=17u l=0.4u ng=4   $ gm*ro near 17 caps B; W set by the 150 fF at DP with B of 11
XM2   VYP   DN    SN    VSS  sg13_lv_nmos w=17u l=0.4u ng=4   $ gm*ro near 17 caps B; W set by the 150 fF at DN with B of 11
XMTP  SP    VBN   VSS   VSS  sg13_lv_nmos w=21u l=0.5u ng=21  $ 21 units, 188 uA at tt for gm under the SQ2 load
XMTN  SN    VBN   VSS   VSS  sg13_lv_nmos w=21u l=0.5u ng=21  $ 21 units, 188 uA at tt for gm under the SQ2 load

* ----------------------------------------------------------------------------
* split degeneration, gain segments for the two MSBs
* ----------------------------------------------------------------------------
* The trim switches sit in trim_dac and short D3, then D2, then D1. Each tail
* feeds its own side, so no DC crosses the chain and the switches see SP and SN
* (0.22 to 0.45 V) with full gate drive.
XRFP  SP    D1P   VSS        rppd w=1u l=0.6u b=0             $ Rf, short so that code 3 reaches B of 9.8
XR1P  D1P   D2P   VSS        rppd w=1u l=1.38u b=0            $ code 2 step, x1.245
XR2P  D2P   D3P   VSS        rppd w=1u l=1.98u b=0            $ code 1 step, x1.245
XR3   D3P   D3N   VSS        rppd w=1u l=6.7u b=0             $ code 0 step, x1.245, both halves in one
XR2N  D3N   D2N   VSS        rppd w=1u l=1.98u b=0            $ code 1 step, x1.245
XR1N  D2N   D1N   VSS        rppd w=1u l=1.38u b=0            $ code 2 step, x1.245
XRFN  D1N   SN    VSS        rppd w=1u l=0.6u b=0             $ Rf, short so that code 3 reaches B of 9.8

* ----------------------------------------------------------------------------
* loads and averager
* ----------------------------------------------------------------------------
XMLP  VYP   VYC   VDD   VDD  sg13_lv_pmos w=96u l=1u ng=24    $ wide for VYC 0.53 V at ss_cold at 188 uA, long for ro
XMLN  VYN   VYC   VDD   VDD  sg13_lv_pmos w=96u l=1u ng=24    $ wide for VYC 0.53 V at ss_cold at 188 uA, long for ro
XRAP  VYP   VYC   VSS        rppd w=1u l=170u b=0             $ 44k averager half, in-loop B of 9.8 at code 3
XRAN  VYN   VYC   VSS        rppd w=1u l=170u b=0             $ 44k averager half, in-loop B of 9.8 at code 3

* ----------------------------------------------------------------------------
* offset correction
* ----------------------------------------------------------------------------
* A share of each load, degenerated so that about 0.15 V at HOLD cancels
* 25 mV at DP - DN at code 3. The hold capacitor returns to VDD, as the
* gates of these devices do.
XMCP  VYP   HOLD  CSP   VDD  sg13_lv_pmos w=48u l=0.5u ng=6   $ short for current at little drain load, range for 25 mV at code 3
XMCN  VYN   VYC   CSN   VDD  sg13_lv_pmos w=48u l=0.5u ng=6   $ short for current at little drain load, range for 25 mV at code 3
XRCP  VDD   CSP   VSS        rppd w=0.5u l=4u b=0             $ 2.2k, lowers the HOLD gain to about 1.7
XRCN  VDD   CSN   VSS        rppd w=0.5u l=4u b=0             $ 2.2k, lowers the HOLD gain to about 1.7
XCH   HOLD  VDD              cap_cmim w=51u l=51u             $ 3.9 pF, loop time constant 2.3 to 6.3 us

* ----------------------------------------------------------------------------
* control
* ----------------------------------------------------------------------------
XIEN  ENB   EN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XIEP  ENB   EN    VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum
XION  OUTB  OUT   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XIOP  OUTB  OUT   VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum

* ON = EN and not RST
XNR1  ON    ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XNR2  ON    RST   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XNR3  NRM   ENB   VDD   VDD  sg13_lv_pmos w=2u l=0.13u ng=1   $ stacked pair, twice the width
XNR4  ON    RST   NRM   VDD  sg13_lv_pmos w=2u l=0.13u ng=1   $ stacked pair, twice the width
XIWN  ONB   ON    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XIWP  ONB   ON    VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum

* ----------------------------------------------------------------------------
* offset transconductor
* ----------------------------------------------------------------------------
* bias, tens of nA
XOB1  OB1   VBN   VSS   VSS  sg13_lv_nmos w=0.15u l=24u ng=1  $ 1/320 of a unit
XOB2  OB1   OB1   VDD   VDD  sg13_lv_pmos w=0.5u l=4u ng=1    $ mirror input
XOB3  OB3   OB1   VDD   VDD  sg13_lv_pmos w=0.15u l=4u ng=1   $ 0.3 of the mirror input
XOB4  OB3   OB3   VSS   VSS  sg13_lv_nmos w=0.3u l=1u ng=1    $ matches XOT1

* tail
* XOT2 is shorted while OUT is low. With OUT high the tail is one device
* 16 um long, which gives the one-sixteenth rate.
XOT1  OT    OB3   OK    VSS  sg13_lv_nmos w=0.3u l=1u ng=1    $ full rate, 1:1 with XOB4
XOT2  OK    OB3   VSS   VSS  sg13_lv_nmos w=0.3u l=15u ng=1   $ adds 15 um of length
XOS   OK    OUTB  VSS   VSS  sg13_lv_nmos w=0.3u l=0.5u ng=1  $ long enough to stay shut at ff_hot

* pair and mirror
XOA1  OAM   VYP   OT    VSS  sg13_lv_nmos w=1u l=2u ng=1      $ weak inversion, 2 um2 for offset
XOA2  OO    VYN   OT    VSS  sg13_lv_nmos w=1u l=2u ng=1      $ weak inversion, 2 um2 for offset
XOA3  OAM   OAM   VDD   VDD  sg13_lv_pmos w=1u l=4u ng=1      $ long mirror for output resistance
XOA4  OO    OAM   VDD   VDD  sg13_lv_pmos w=1u l=4u ng=1      $ long mirror for output resistance

* output switch
* Two transmission gates in series, so that powered down the leakage into
* HOLD passes two off devices.
XOWN  OO    ON    OW    VSS  sg13_lv_nmos w=0.3u l=1u ng=1    $ long for low leakage
XOWP  OO    ONB   OW    VDD  sg13_lv_pmos w=0.3u l=1u ng=1    $ long for low leakage
XOVN  OW    ON    HOLD  VSS  sg13_lv_nmos w=0.3u l=1u ng=1    $ long for low leakage
XOVP  OW    ONB   HOLD  VDD  sg13_lv_pmos w=0.3u l=1u ng=1    $ long for low leakage

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
XCWYP VYP   VSS              cparasitic c=5f
XCWYN VYN   VSS              cparasitic c=5f
XCWSP SP    VSS              cparasitic c=3f
XCWSN SN    VSS              cparasitic c=3f
XCWDP DP    VSS              cparasitic c=3f
XCWDN DN    VSS              cparasitic c=3f
XCWH  HOLD  VSS              cparasitic c=3f

.ends amplifier
