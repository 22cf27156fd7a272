* ----------------------------------------------------------------------------
* amplifier.sp  detector amplifier with offset-cancellation loop
* ----------------------------------------------------------------------------

.subckt amplifier DP DN VYP VYN VYC OUT EN RST D1P D1N D2P D2N D3P D3N VBN VBP
+ VDD VSS

* ----------------------------------------------------------------------------
* input pair and tails
* ----------------------------------------------------------------------------
XM1   VYN   DP    SP    VSS  sg13_lv_nmos w=20u l=0.5u ng=4   $ reference L, gm*R of 0.33 to 0.36; Miller share under 150 fF
XM2   VYP   DN    SN    VSS  sg13_lv_nmos w=20u l=0.5u ng=4   $ reference L, gm*R of 0.33 to 0.36; Miller share under 150 fF
XMTP  SP    VBN   VSS   VSS  sg13_lv_nmos w=12u l=0.5u ng=12  $ 12 units, 110 uA at tt
XMTN  SN    VBN   VSS   VSS  sg13_lv_nmos w=12u l=0.5u ng=12  $ 12 units, 110 uA at tt

* ----------------------------------------------------------------------------
* split degeneration, gain segments for the two MSBs
* ----------------------------------------------------------------------------
* The trim switches sit in trim_dac and short D3, then D2, then D1. Each tail
* feeds its own side, so no DC crosses the chain and the switches see SP and SN
* (0.27 to 0.48 V) with full gate drive.
XRFP  SP    D1P   VSS        rppd w=1u l=2u b=0               $ Rf, gm*Rf near 0.8 halves the gm spread at code 3
XR1P  D1P   D2P   VSS        rppd w=1u l=2.2u b=0             $ code 2 step, x1.25
XR2P  D2P   D3P   VSS        rppd w=1u l=2.9u b=0             $ code 1 step, x1.25
XR3   D3P   D3N   VSS        rppd w=1u l=7.2u b=0             $ code 0 step, x1.25, both halves in one
XR2N  D3N   D2N   VSS        rppd w=1u l=2.9u b=0             $ code 1 step, x1.25
XR1N  D2N   D1N   VSS        rppd w=1u l=2.2u b=0             $ code 2 step, x1.25
XRFN  D1N   SN    VSS        rppd w=1u l=2u b=0               $ Rf, gm*Rf near 0.8 halves the gm spread at code 3

* ----------------------------------------------------------------------------
* loads and averager
* ----------------------------------------------------------------------------
XMLP  VYP   VYC   VDD   VDD  sg13_lv_pmos w=64u l=1u ng=16    $ wide for VYC 0.54 V at ss_cold, long for ro
XMLN  VYN   VYC   VDD   VDD  sg13_lv_pmos w=64u l=1u ng=16    $ wide for VYC 0.54 V at ss_cold, long for ro
XRAP  VYP   VYC   VSS        rppd w=1u l=110u b=0             $ 29k averager half, B = 8 at code 3
XRAN  VYN   VYC   VSS        rppd w=1u l=110u b=0             $ 29k averager half, B = 8 at code 3

* ----------------------------------------------------------------------------
* offset correction
* ----------------------------------------------------------------------------
* A share of each load, degenerated so that about 0.12 V at HOLD cancels
* 25 mV at DP - DN at code 3. The hold capacitor returns to VDD, as the
* gates of these devices do.
XMCP  VYP   HOLD  CSP   VDD  sg13_lv_pmos w=32u l=1u ng=4     $ 14 uA at ss_cold, range for 25 mV at code 3
XMCN  VYN   VYC   CSN   VDD  sg13_lv_pmos w=32u l=1u ng=4     $ 14 uA at ss_cold, range for 25 mV at code 3
XRCP  VDD   CSP   VSS        rppd w=0.5u l=4u b=0             $ 2.2k, lowers the HOLD gain to about 1.7
XRCN  VDD   CSN   VSS        rppd w=0.5u l=4u b=0             $ 2.2k, lowers the HOLD gain to about 1.7
XCH   HOLD  VDD              cap_cmim w=48u l=48u             $ 3.5 pF, loop time constant 2 to 6 us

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
