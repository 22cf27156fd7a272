* ----------------------------------------------------------------------------
* detector_core.sp  dual squarer, shared load, RC and discharge
* ----------------------------------------------------------------------------
.subckt detector_core VXP VXN VXC VYP VYN DP DN GP GN VB2 S0P S0N S1P S1N
+ RST EN VBN VBP VDD VSS

* ----------------------------------------------------------------------------
* SQ1, squares VX
* ----------------------------------------------------------------------------
* signal pair on DN, reference pair on DP, so energy lifts DP - DN
XM1   DN   VXP  S1   VSS  sg13_lv_nmos w=4u    l=0.3u ng=2
XM2   DN   VXN  S1   VSS  sg13_lv_nmos w=4u    l=0.3u ng=2
XM3   DP   VXC  S1   VSS  sg13_lv_nmos w=4u    l=0.3u ng=2
XM4   DP   VXC  S1   VSS  sg13_lv_nmos w=4u    l=0.3u ng=2
* 100 uA, 25 uA a device
XMT1  S1   VBN  VSS  VSS  sg13_lv_nmos w=10u   l=0.5u ng=10

* ----------------------------------------------------------------------------
* SQ2, squares U = GP - GN, base and trim slices
* ----------------------------------------------------------------------------
* base is ten slice units, slice 0 one unit, slice 1 two units
XM5   DN   GP   S2   VSS  sg13_lv_nmos w=6u    l=1u   ng=2
XM6   DN   GN   S2   VSS  sg13_lv_nmos w=6u    l=1u   ng=2
XM7   DP   VB2  S2   VSS  sg13_lv_nmos w=6u    l=1u   ng=2
XM8   DP   VB2  S2   VSS  sg13_lv_nmos w=6u    l=1u   ng=2
XM9   DN   S0P  S2   VSS  sg13_lv_nmos w=0.6u  l=1u   ng=1
XM10  DN   S0N  S2   VSS  sg13_lv_nmos w=0.6u  l=1u   ng=1
XM11  DP   VB2  S2   VSS  sg13_lv_nmos w=0.6u  l=1u   ng=1
XM12  DP   VB2  S2   VSS  sg13_lv_nmos w=0.6u  l=1u   ng=1
XM13  DN   S1P  S2   VSS  sg13_lv_nmos w=1.2u  l=1u   ng=1
XM14  DN   S1N  S2   VSS  sg13_lv_nmos w=1.2u  l=1u   ng=1
XM15  DP   VB2  S2   VSS  sg13_lv_nmos w=1.2u  l=1u   ng=1
XM16  DP   VB2  S2   VSS  sg13_lv_nmos w=1.2u  l=1u   ng=1
* 60 uA over 31.2 um of slices
XMT2  S2   VBN  VSS  VSS  sg13_lv_nmos w=6u    l=0.5u ng=6

* ----------------------------------------------------------------------------
* shared load and integrator
* ----------------------------------------------------------------------------
* fixed part 40 uA a side, CMFB part trims the rest
XMP1  DP   VBP  VDD  VDD  sg13_lv_pmos w=8u    l=0.5u ng=4
XMP2  DN   VBP  VDD  VDD  sg13_lv_pmos w=8u    l=0.5u ng=4
XMP3  DP   VCMG VDD  VDD  sg13_lv_pmos w=12u   l=0.5u ng=6
XMP4  DN   VCMG VDD  VDD  sg13_lv_pmos w=12u   l=0.5u ng=6
* 9 kohm halves set the gain and sense the common mode
XRH1  DP   DM   VSS  rppd w=0.5u l=17.3u b=0
XRH2  DN   DM   VSS  rppd w=0.5u l=17.3u b=0
* tau comes from 9 kohm and the node's own capacitance, mostly the
* amplifier's input pair with its Miller share, about 0.45 pF a side

* ----------------------------------------------------------------------------
* common-mode feedback, DM to 0.68 VDD
* ----------------------------------------------------------------------------
XMC1  NA   DM   SC   VSS  sg13_lv_nmos w=2u    l=0.5u ng=1
XMC2  VCMG VREF SC   VSS  sg13_lv_nmos w=2u    l=0.5u ng=1
XMC3  VCMG VCMG VDD  VDD  sg13_lv_pmos w=2u    l=0.5u ng=1
XMC4  NA   NA   VDD  VDD  sg13_lv_pmos w=2u    l=0.5u ng=1
XMCT  SC   VBN  VSS  VSS  sg13_lv_nmos w=2u    l=0.5u ng=2
XRR1  VDD  VREF VSS  rppd w=0.5u l=77u b=0
XRR2  VREF RB   VSS  rppd w=0.5u l=163u b=0
XMRS  RB   EN   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XCR   VREF VSS  cap_cmim w=8u l=8u

* ----------------------------------------------------------------------------
* SQ2 gate bias replica and discharge window
* ----------------------------------------------------------------------------
* SQ2 devices at their own density on 0.2 V of rppd copy the tail headroom.
* The 40 uA recharges the coupling capacitors quickly when RST ties them to
* VB2 after a power-down, to avoid an SQ2 offset at reset release.
XMB1  VHI  VBP  VDD  VDD  sg13_lv_pmos w=8u    l=0.5u ng=4
XRB3  VHI  VB2  VSS  rppd w=0.5u l=9.5u b=0
XMB2  VB2  VB2  RB2  VSS  sg13_lv_nmos w=20u   l=1u   ng=4
XRB0  RB2  VSS  VSS  rppd w=0.5u l=9.5u b=0
XCB   VB2  VSS  cap_cmim w=12u l=12u
* same device with its source grounded sits 0.2 V below VB2
XMB3  VLO  VBP  VDD  VDD  sg13_lv_pmos w=2u    l=0.5u ng=1
XMB4  VLO  VLO  VSS  VSS  sg13_lv_nmos w=5u    l=1u   ng=1
XCH   VHI  VSS  cap_cmim w=6u l=6u
XCL   VLO  VSS  cap_cmim w=6u l=6u

* ----------------------------------------------------------------------------
* coupling RC, tau_c = 0.29p x 61k = 18 ns
* ----------------------------------------------------------------------------
XCC1  VYP  GP   cap_cmim w=14u l=14u
XCC2  VYN  GN   cap_cmim w=14u l=14u
XRB1  GP   VB2  VSS  rppd w=0.5u l=117u b=0
XRB2  GN   VB2  VSS  rppd w=0.5u l=117u b=0

* ----------------------------------------------------------------------------
* discharge network
* ----------------------------------------------------------------------------
* Each coupling node has a 5 uA sink steered in above VHI and a 5 uA source
* steered in below VLO. Inside the window both tails run to the rails, so no
* standing current reaches the bias resistors to offset SQ2.
XMK1  GP   GP   SKP  VSS  sg13_lv_nmos w=2u    l=0.5u ng=1
XMK2  VDD  VHI  SKP  VSS  sg13_lv_nmos w=2u    l=0.5u ng=1
XMK3  SKP  VBN  VSS  VSS  sg13_lv_nmos w=1u    l=1u   ng=1
XMK4  GN   GN   SKN  VSS  sg13_lv_nmos w=2u    l=0.5u ng=1
XMK5  VDD  VHI  SKN  VSS  sg13_lv_nmos w=2u    l=0.5u ng=1
XMK6  SKN  VBN  VSS  VSS  sg13_lv_nmos w=1u    l=1u   ng=1
XMQ1  GP   GP   SQP  VDD  sg13_lv_pmos w=4u    l=0.5u ng=1
XMQ2  VSS  VLO  SQP  VDD  sg13_lv_pmos w=4u    l=0.5u ng=1
XMQ3  SQP  VBP  VDD  VDD  sg13_lv_pmos w=2u    l=1u   ng=1
XMQ4  GN   GN   SQN  VDD  sg13_lv_pmos w=4u    l=0.5u ng=1
XMQ5  VSS  VLO  SQN  VDD  sg13_lv_pmos w=4u    l=0.5u ng=1
XMQ6  SQN  VBP  VDD  VDD  sg13_lv_pmos w=2u    l=1u   ng=1

* ----------------------------------------------------------------------------
* reset switches
* ----------------------------------------------------------------------------
XMI1  RSTB RST  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMI2  RSTB RST  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMS1  DP   RST  DN   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
XMS2  DP   RSTB DN   VDD  sg13_lv_pmos w=4u    l=0.13u ng=2
XMS3  GP   RST  VB2  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMS4  GP   RSTB VB2  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMS5  GN   RST  VB2  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMS6  GN   RSTB VB2  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
XCW1  DP   VSS  cparasitic c=10f
XCW2  DN   VSS  cparasitic c=10f
XCW3  GP   VSS  cparasitic c=5f
XCW4  GN   VSS  cparasitic c=5f
XCW5  VB2  VSS  cparasitic c=10f
.ends detector_core
