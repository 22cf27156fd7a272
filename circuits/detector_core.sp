* ----------------------------------------------------------------------------
* detector_core.sp  dual squarer, shared load, coupling and clamps
* ----------------------------------------------------------------------------

.subckt detector_core VXP VXN VXC VYP VYN VYC OUT RST EN DP DN GP GN GR VB2
+ S0P S0N S1P S1N VBN VBP VDD VSS

* ----------------------------------------------------------------------------
* SQ1, squares VX
* ----------------------------------------------------------------------------
* signal pair on DN, reference pair on DP, so energy lifts DP - DN
XQ1P   XN    VXP   S1    VSS  sg13_lv_nmos w=56u   l=0.13u ng=8   $ 80 uA at tt, gm/I near 22
XQ1N   XN    VXN   S1    VSS  sg13_lv_nmos w=56u   l=0.13u ng=8   $ 80 uA at tt, gm/I near 22
XQ1R1  XP    VXC   S1    VSS  sg13_lv_nmos w=56u   l=0.13u ng=8   $ matches the signal pair
XQ1R2  XP    VXC   S1    VSS  sg13_lv_nmos w=56u   l=0.13u ng=8   $ matches the signal pair
XQ1T   S1    VBN   VSS   VSS  sg13_lv_nmos w=32u   l=0.5u  ng=16  $ 32 units, 320 uA

* cascodes, shared with SQ2
* SQ1's short devices and SQ2 in weak inversion have early voltages near 1 V,
* which left about 12 kohm a side, so the cascodes keep them from setting the
* load and tau. At ff_hot the whole stack has about 30 mV to spare, so the
* cascodes are wide rather than long. 0.8 um devices entered the triode region
* there and lowered R_half by a tenth.
XQ1CN  DN    VCAS  XN    VSS  sg13_lv_nmos w=144u  l=0.4u  ng=24  $ low VGS at 190 uA
XQ1CP  DP    VCAS  XP    VSS  sg13_lv_nmos w=144u  l=0.4u  ng=24  $ low VGS at 190 uA

* cascode gate rides on S1, so the pair keeps its drain margin as VXC moves
XQ1D   VCAS  VCAS  S1    VSS  sg13_lv_nmos w=5u    l=2u    ng=4   $ sets the pair VDS, 30 mV into triode at ss_cold
XQ1B   VCAS  VBP   VDD   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=4   $ two units, 20 uA into S1, slews 1 pF of gate at enable

* ----------------------------------------------------------------------------
* SQ2, squares U = GP - GN
* ----------------------------------------------------------------------------
* base
XQ2P   XN    GP    S2    VSS  sg13_lv_nmos w=48u   l=0.5u  ng=8   $ 24 um2, 1.1 mV sigma
XQ2N   XN    GN    S2    VSS  sg13_lv_nmos w=48u   l=0.5u  ng=8   $ 24 um2, 1.1 mV sigma
XQ2R1  XP    GR    S2    VSS  sg13_lv_nmos w=48u   l=0.5u  ng=8   $ matches the base
XQ2R2  XP    GR    S2    VSS  sg13_lv_nmos w=48u   l=0.5u  ng=8   $ matches the base

* slice 0, 0.12 of the base
XQ2AP  XN    S0P   S2    VSS  sg13_lv_nmos w=5.76u l=0.5u  ng=1   $ x1.12 on k
XQ2AN  XN    S0N   S2    VSS  sg13_lv_nmos w=5.76u l=0.5u  ng=1   $ x1.12 on k
XQ2AR1 XP    GR    S2    VSS  sg13_lv_nmos w=5.76u l=0.5u  ng=1   $ matches slice 0
XQ2AR2 XP    GR    S2    VSS  sg13_lv_nmos w=5.76u l=0.5u  ng=1   $ matches slice 0

* slice 1, 0.26 of the base
XQ2BP  XN    S1P   S2    VSS  sg13_lv_nmos w=12.48u l=0.5u ng=2   $ x1.26 on k, base finger width
XQ2BN  XN    S1N   S2    VSS  sg13_lv_nmos w=12.48u l=0.5u ng=2   $ x1.26 on k, base finger width
XQ2BR1 XP    GR    S2    VSS  sg13_lv_nmos w=12.48u l=0.5u ng=2   $ matches slice 1
XQ2BR2 XP    GR    S2    VSS  sg13_lv_nmos w=12.48u l=0.5u ng=2   $ matches slice 1

* ballast
* Equal halves on VB2 take four fifths of the tail. They set k by a width ratio
* and keep SQ2 in weak inversion, where k follows R*I/(n*UT)^2. The reference
* current rises about as fast as UT^2 from ss_cold to ff_hot, so k then moves
* only with R_half. A stronger inversion level spread k more, not less.
XQ2WP  XP    VB2   S2    VSS  sg13_lv_nmos w=504u  l=0.5u  ng=84  $ 10.5 base widths
XQ2WN  XN    VB2   S2    VSS  sg13_lv_nmos w=504u  l=0.5u  ng=84  $ 10.5 base widths

XQ2T   S2    VBN   VSS   VSS  sg13_lv_nmos w=8u    l=0.5u  ng=8   $ 8 units, 80 uA

* ----------------------------------------------------------------------------
* shared load and integrator
* ----------------------------------------------------------------------------
XLFP   PCP   VBP   VDD   VDD  sg13_lv_pmos w=32u   l=0.5u  ng=8   $ fixed 140 uA
XLFN   PCN   VBP   VDD   VDD  sg13_lv_pmos w=32u   l=0.5u  ng=8   $ fixed 140 uA
XLCP   PCP   VCMG  VDD   VDD  sg13_lv_pmos w=24u   l=0.5u  ng=6   $ three CMFB diodes, 60 uA
XLCN   PCN   VCMG  VDD   VDD  sg13_lv_pmos w=24u   l=0.5u  ng=6   $ three CMFB diodes, 60 uA

* cascodes
* R_half times the side current is about 1 V, so the load needs an early
* voltage far above that. Plain 1 um devices halved the gain and tau.
XLKP   DP    VPC   PCP   VDD  sg13_lv_pmos w=192u  l=0.4u  ng=48  $ low VSG at 190 uA
XLKN   DN    VPC   PCN   VDD  sg13_lv_pmos w=192u  l=0.4u  ng=48  $ low VSG at 190 uA
XLKD   VPC   VPC   VDD   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=4   $ high density, sets the source VSD
XLKB   VPC   VBN   VSS   VSS  sg13_lv_nmos w=4u    l=0.5u  ng=4   $ four units, 40 uA, slews 1.4 pF of gate at enable

XRHP   DP    DM    VSS   rppd w=1u    l=18u   b=0                  $ R_half, sets g, k and tau
XRHN   DN    DM    VSS   rppd w=1u    l=18u   b=0                  $ R_half, sets g, k and tau

XCIP   DP    VSS   cap_cmim w=24.9u l=24.9u                        $ 0.92 pF, tau 4 to 6 ns with R_half
XCIN   DN    VSS   cap_cmim w=24.9u l=24.9u                        $ 0.92 pF, tau 4 to 6 ns with R_half

* ----------------------------------------------------------------------------
* common-mode feedback, DM to 0.63 VDD
* ----------------------------------------------------------------------------
XMC1   NA    DM    SC    VSS  sg13_lv_nmos w=8u    l=0.5u  ng=2   $ 20 uA a side
XMC2   VCMG  VREF  SC    VSS  sg13_lv_nmos w=8u    l=0.5u  ng=2   $ 20 uA a side
XMC3   VCMG  VCMG  VDD   VDD  sg13_lv_pmos w=8u    l=0.5u  ng=2   $ low impedance, second pole high
XMC4   NA    NA    VDD   VDD  sg13_lv_pmos w=8u    l=0.5u  ng=2   $ balances XMC3
XMCT   SC    VBN   VSS   VSS  sg13_lv_nmos w=4u    l=0.5u  ng=2   $ four units, 40 uA
XMCU   VCMG  EN    VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ holds the load off when disabled

* At 0.68 VDD the PMOS cascodes left saturation at ff_hot.
XRR1   VDD   VREF  VSS  rppd w=0.5u l=88.8u  b=0                    $ 0.37 of the divider
XRR2   VREF  RB    VSS  rppd w=0.5u l=151.2u b=0                    $ 0.63 of the divider
XMRS   RB    EN    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1   $ divider off when disabled
XCR    VREF  VSS   cap_cmim w=8u  l=8u                              $ quiet reference

* ----------------------------------------------------------------------------
* SQ2 gate bias replica and discharge window
* ----------------------------------------------------------------------------
* The replica device runs at SQ2's idle density, and XRB0 copies the tail
* headroom. Its 40 uA recharges the coupling capacitors through the clamps.
XMB1   VHI   VBP   VDD   VDD  sg13_lv_pmos w=8u    l=0.5u  ng=4   $ four units, 40 uA
XRB3   VHI   VB2   VSS  rppd w=0.5u l=9.5u b=0                      $ window top 0.2 V above VB2
XMB2   VB2   VB2   RB2   VSS  sg13_lv_nmos w=636u  l=0.5u  ng=106 $ SQ2 density at 40 uA
XRB0   RB2   VSS   VSS  rppd w=0.5u l=14u  b=0                      $ 0.3 V tail headroom
XCB    VB2   VSS   cap_cmim w=12u l=12u                             $ holds VB2 under clamp steps

* same density with the source grounded sits 0.2 V below VB2
XMB3   VLO   VBP   VDD   VDD  sg13_lv_pmos w=2u    l=0.5u  ng=1   $ one unit, 10 uA
XMB4   VLO   VLO   VSS   VSS  sg13_lv_nmos w=159u  l=0.5u  ng=27  $ SQ2 density at 10 uA
XCH    VHI   VSS   cap_cmim w=6u  l=6u                              $ quiet window edge
XCL    VLO   VSS   cap_cmim w=6u  l=6u                              $ quiet window edge

* ----------------------------------------------------------------------------
* coupling, tau_c = 66k x 1.5p = 100 ns
* ----------------------------------------------------------------------------
XCCP   VYP   GP    cap_cmim w=31.6u l=31.6u                         $ ten times the gate load
XCCN   VYN   GN    cap_cmim w=31.6u l=31.6u                         $ ten times the gate load
XRBP   GP    VB2   VSS  rppd w=0.5u l=128u b=0                      $ 66k, so it loads VY four times less than the amplifier's output
XRBN   GN    VB2   VSS  rppd w=0.5u l=128u b=0                      $ 66k, so it loads VY four times less than the amplifier's output

* GR carries three base loads, so it takes three matched units
XCCR1  VYC   GR    cap_cmim w=31.6u l=31.6u                         $ matched unit
XCCR2  VYC   GR    cap_cmim w=31.6u l=31.6u                         $ matched unit
XCCR3  VYC   GR    cap_cmim w=31.6u l=31.6u                         $ matched unit
XRBR1  GR    VB2   VSS  rppd w=0.5u l=128u b=0                      $ matched unit
XRBR2  GR    VB2   VSS  rppd w=0.5u l=128u b=0                      $ matched unit
XRBR3  GR    VB2   VSS  rppd w=0.5u l=128u b=0                      $ matched unit

* ----------------------------------------------------------------------------
* discharge network
* ----------------------------------------------------------------------------
* Each coupling node has a 5 uA sink steered in above VHI and a 5 uA source
* steered in below VLO. Inside the window both tails run to the rails, so no
* standing current reaches the bias resistors.
XKP1   GP    GP    KSP   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1   $ sink steering
XKP2   VDD   VHI   KSP   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1   $ sink steering
XKP3   KSP   VBN   VSS   VSS  sg13_lv_nmos w=1u    l=1u    ng=1   $ 5 uA limit
XKN1   GN    GN    KSN   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1   $ sink steering
XKN2   VDD   VHI   KSN   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1   $ sink steering
XKN3   KSN   VBN   VSS   VSS  sg13_lv_nmos w=1u    l=1u    ng=1   $ 5 uA limit
XKR1   GR    GR    KSR   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1   $ sink steering
XKR2   VDD   VHI   KSR   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1   $ sink steering
XKR3   KSR   VBN   VSS   VSS  sg13_lv_nmos w=1u    l=1u    ng=1   $ 5 uA limit

XJP1   GP    GP    JSP   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=1   $ source steering
XJP2   VSS   VLO   JSP   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=1   $ source steering
XJP3   JSP   VBP   VDD   VDD  sg13_lv_pmos w=2u    l=1u    ng=1   $ 5 uA limit
XJN1   GN    GN    JSN   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=1   $ source steering
XJN2   VSS   VLO   JSN   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=1   $ source steering
XJN3   JSN   VBP   VDD   VDD  sg13_lv_pmos w=2u    l=1u    ng=1   $ 5 uA limit
XJR1   GR    GR    JSR   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=1   $ source steering
XJR2   VSS   VLO   JSR   VDD  sg13_lv_pmos w=4u    l=0.5u  ng=1   $ source steering
XJR3   JSR   VBP   VDD   VDD  sg13_lv_pmos w=2u    l=1u    ng=1   $ 5 uA limit

* ----------------------------------------------------------------------------
* clamps, RST or OUT ties SQ2's gates to VB2
* ----------------------------------------------------------------------------
XNR1   CLB   RST   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ NOR
XNR2   CLB   OUT   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ NOR
XNR3   NRM   RST   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1   $ NOR, series pair
XNR4   CLB   OUT   NRM   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1   $ NOR, series pair
XNI1   CL    CLB   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1   $ clamp drive
XNI2   CL    CLB   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1   $ clamp drive

XSPN   GP    CL    VB2   VSS  sg13_lv_nmos w=4u    l=0.13u ng=1   $ low resistance against 1.5 pF
XSPP   GP    CLB   VB2   VDD  sg13_lv_pmos w=8u    l=0.13u ng=2   $ full range with XSPN
XSNN   GN    CL    VB2   VSS  sg13_lv_nmos w=4u    l=0.13u ng=1   $ matches GP
XSNP   GN    CLB   VB2   VDD  sg13_lv_pmos w=8u    l=0.13u ng=2   $ matches GP
XSRN   GR    CL    VB2   VSS  sg13_lv_nmos w=4u    l=0.13u ng=1   $ matches GP
XSRP   GR    CLB   VB2   VDD  sg13_lv_pmos w=8u    l=0.13u ng=2   $ matches GP

.ends detector_core
