* ----------------------------------------------------------------------------
* amplifier.sp  detector amplifier with offset-cancellation loop
* ----------------------------------------------------------------------------

.subckt amplifier DP DN VYP VYN VYC OUT EN RST RSTC WK D1P D1N D2P D2N D3P D3N
+ VBN VBP VDD VSS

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
XMLP  VYP   VYC   VDDL  VDD  sg13_lv_pmos w=96u l=1u ng=24    $ wide for VYC 0.53 V at ss_cold at 188 uA, long for ro
XMLN  VYN   VYC   VDDL  VDD  sg13_lv_pmos w=96u l=1u ng=24    $ wide for VYC 0.53 V at ss_cold at 188 uA, long for ro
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
XRCP  VDDL  CSP   VSS        rppd w=0.5u l=4u b=0             $ 2.2k, lowers the HOLD gain to about 1.7
XRCN  VDDL  CSN   VSS        rppd w=0.5u l=4u b=0             $ 2.2k, lowers the HOLD gain to about 1.7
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
* power-down state and wake-up
* ----------------------------------------------------------------------------
* Powered down, the loads hang from an open header and VY is pulled to VSS,
* so the coupling capacitors to SQ2's gates hold almost no charge. When EN
* rises VY comes up to its working level and lifts GP, GN, GR and VB2 with it,
* instead of the bias replica having to charge 7.5 pF from VSS.
XHGN  HG    EN    VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1   $ drives the header gate alone
XHGP  HG    EN    VDD   VDD  sg13_lv_pmos w=4u l=0.13u ng=1   $ drives the header gate alone
XHDR  VDDL  HG    VDD   VDD  sg13_lv_pmos w=100u l=0.13u ng=20 $ 6 to 9 mV drop over the corners
XPDP  VYP   ENB   VSS   VSS  sg13_lv_nmos w=1u l=0.13u ng=1   $ holds VY against leakage only
XPDN  VYN   ENB   VSS   VSS  sg13_lv_nmos w=1u l=0.13u ng=1   $ holds VY against leakage only

* ready detector
* After a long power-down the squarer load's common mode at DP and DN takes
* 30 to 80 ns to come up, and until then the input pair is off. RDB falls once
* a copy of the pair, on the same inputs, carries a quarter of its tail.
XRD1  RDB   DP    RDS   VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1  $ the pair's length, 5 uA at its density
XRD2  RDB   DN    RDS   VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1  $ the pair's length, 5 uA at its density
XRDT  RDS   VBN   VSS   VSS  sg13_lv_nmos w=1u l=0.5u ng=1    $ one unit, 10 uA
XRDL  RDB   VBP   VDD   VDD  sg13_lv_pmos w=0.5u l=0.5u ng=1  $ a quarter unit, 2.5 uA
XRDU  RDB   EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, RDB starts high at enable

* wake delay
* After a short power-down DP and DN have not fallen, so RDB reports ready at
* once while the core's cascode gates and VXC are still on their way back.
* EDB keeps WK high for about 15 ns after EN rises, whatever the power-down.
XDLR  EN    ED    VSS        rppd w=0.5u l=193u b=0           $ 100k, with XDLC 22 ns
XDLC  ED    VSS              cap_cmim w=12u l=12u             $ 0.22 pF, half-supply crossing 15 ns after EN
XDLS  ED    ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties XDLC within a few ns of EN falling
XDLN  EDB   ED    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XDLP  EDB   ED    VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum

* squarer load precharge
* Powered down, the core's stack leaks to VSS, and from there the loads' spare
* current lifts it at about 25 mV/ns, far too slowly. For about 8 ns after EN
* rises PRB lifts DP and DN to about one threshold below VDD, which leaves
* WK's delay to let DP - DN settle. PRB stays low while powered down, where
* the lifted stack would leak through the off tails.
XPRR  EN    PD    VSS        rppd w=0.5u l=96u b=0            $ 50k, with XPRC 11 ns
XPRC  PD    VSS              cap_cmim w=12u l=12u             $ 0.22 pF, half-supply crossing 8 ns after EN
XPRS  PD    ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties XPRC within a few ns of EN falling
XPRN  PRB   PD    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR, minimum
XPRM  PRB   ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR, minimum
XPRQ  PRM   ENB   VDD   VDD  sg13_lv_pmos w=4u l=0.13u ng=1   $ NOR, series pair driving both followers' gates
XPRP  PRB   PD    PRM   VDD  sg13_lv_pmos w=4u l=0.13u ng=1   $ NOR, series pair driving both followers' gates
XFDP  VDD   PRB   DP    VSS  sg13_lv_nmos w=10u l=0.5u ng=2   $ follower, 1.8 mV sigma against its twin
XFDN  VDD   PRB   DN    VSS  sg13_lv_nmos w=10u l=0.5u ng=2   $ follower, 1.8 mV sigma against its twin

* wake, WK = EN low or the delay running or DP and DN not ready
* RDB stays low in normal operation, where the squarer's common-mode loop holds
* DP and DN near 0.63 VDD, so WK only rises with the power-down and the wake.
XWK1  WKB   ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XWK2  WKB   RDB   VSS   VSS  sg13_lv_nmos w=1u l=0.5u ng=1    $ threshold near mid-supply against the PMOS stack
XWK7  WKB   EDB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XWK3  WKM   ENB   VDD   VDD  sg13_lv_pmos w=3u l=0.13u ng=1   $ stack of three, three times the width
XWK8  WKE   EDB   WKM   VDD  sg13_lv_pmos w=3u l=0.13u ng=1   $ stack of three, three times the width
XWK4  WKB   RDB   WKE   VDD  sg13_lv_pmos w=3u l=0.13u ng=1   $ stack of three, three times the width
XWK5  WK    WKB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XWK6  WK    WKB   VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum

* rearm pulse
* When OUT falls, VY is still coming down from the slicer's falling level with
* the clamped coupling capacitors as its load. Released there, U restarted
* tens of millivolts negative at ss_cold and the next burst was missed. FP is
* a one-shot on OUT's fall that restarts the clamp hold below, so the clamps
* stay shut for about 37 ns after OUT falls (47 ns at ss_cold). XFPS holds
* FPD at VSS while OUT is high, against OUTB's falling edge.
XFPC  OUTB  FPD              cap_cmim w=12u l=12u             $ 0.22 pF, carries OUT's fall onto FPD
XFPR  FPD   VSS   VSS        rppd w=0.5u l=193u b=0           $ 100k, with XFPC 22 ns
XFPS  FPD   OUT   VSS   VSS  sg13_lv_nmos w=1u l=0.13u ng=1   $ turns on with OUT's rise, ahead of OUTB's fall
XFPN  FPB   FPD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XFPP  FPB   FPD   VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum
XFQN  FP    FPB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XFQP  FP    FPB   VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum

* clamp hold after the wake and after each detection
* Once the VY short opens, VY takes 10 to 20 ns to reach its offset-cancelled
* level, and U would follow every millivolt of that. KHB keeps the clamps shut
* for about 20 ns after WK falls, so U starts from a settled VY. OUT and FP
* also empty XKHC, so the hold runs on from OUT's rise through the pulse.
XKHR  WKB   KH    VSS        rppd w=0.5u l=193u b=0           $ 100k, with XKHC 29 ns
XKHC  KH    VSS              cap_cmim w=14u l=14u             $ 0.29 pF, half-supply crossing 20 ns after WK falls
XKHS  KH    WK    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties XKHC while WK is high
XKHO  KH    OUT   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ no gap in the clamps as OUT falls
XKHF  KH    FP    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XKHN  KHB   KH    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XKHP  KHB   KH    VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum

* RSTC = RST or KHB, the core's clamp control
XRC1  RCB   RST   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XRC2  RCB   KHB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XRC3  RCM   RST   VDD   VDD  sg13_lv_pmos w=2u l=0.13u ng=1   $ stacked pair, twice the width
XRC4  RCB   KHB   RCM   VDD  sg13_lv_pmos w=2u l=0.13u ng=1   $ stacked pair, twice the width
XRC5  RSTC  RCB   VSS   VSS  sg13_lv_nmos w=1u l=0.13u ng=1   $ drives the core's clamp logic
XRC6  RSTC  RCB   VDD   VDD  sg13_lv_pmos w=2u l=0.13u ng=1   $ drives the core's clamp logic

* wake short
* While WK is high the loads are diodes, so VY sits at its working common mode
* with no difference however slowly the averager would settle.
XSPN  VYP   WK    VYC   VSS  sg13_lv_nmos w=4u l=0.13u ng=1   $ far below the 44k averager half
XSPP  VYP   WKB   VYC   VDD  sg13_lv_pmos w=8u l=0.13u ng=2   $ far below the 44k averager half
XSNN  VYN   WK    VYC   VSS  sg13_lv_nmos w=4u l=0.13u ng=1   $ far below the 44k averager half
XSNP  VYN   WKB   VYC   VDD  sg13_lv_pmos w=8u l=0.13u ng=2   $ far below the 44k averager half

* tail keepers
* With DP and DN low the pair is off, and the keepers carry the tail current
* through the loads instead, so VY's common mode does not rise towards VDD.
* Their gate KG follows VBN while WK is high. When WK falls, KG is released
* and drains within about 6 ns, so the pair takes the tail over gradually and
* the keepers are off in normal operation.
XKGN  VBN   WK    KG    VSS  sg13_lv_nmos w=1u l=0.13u ng=1   $ passes VBN onto 0.2 pF of keeper gate
XKGP  VBN   WKB   KG    VDD  sg13_lv_pmos w=2u l=0.13u ng=1   $ passes VBN onto 0.2 pF of keeper gate
XKGD  KG    WKB   VSS   VSS  sg13_lv_nmos w=0.15u l=2u ng=1   $ weak, sets the release time
XKPP  VYN   KG    SP    VSS  sg13_lv_nmos w=21u l=0.5u ng=21  $ matches the tail, carries it with SP near 0
XKPN  VYP   KG    SN    VSS  sg13_lv_nmos w=21u l=0.5u ng=21  $ matches the tail, carries it with SN near 0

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
