* ----------------------------------------------------------------------------
* input_pair.sp  AC-coupled resistively loaded input pair
* ----------------------------------------------------------------------------

.subckt input_pair INP INN VXP VXN VXC WK VBN VDD VSS

* gate bias
* The drop across XRGB is kept near 20 mV. The coupling capacitors' common-mode
* charge flows through it at enable, and a deeper drop settles too slowly.
XRGB   VDD   GB    VSS   rppd w=0.5u l=1.5u b=0     $ 0.9k, 18 mV drop at 20 uA
XMGB   GB    VBN   VSS   VSS  sg13_lv_nmos w=2u l=0.5u ng=2     $ two units, 20 uA

* coupling
XCCP   GP    INP   cap_cmim w=40u l=40u              $ 2.4 pF, far above the gate
XCCN   GN    INN   cap_cmim w=40u l=40u              $ 2.4 pF, far above the gate
XRBP   GB    GP    VSS   rppd w=0.5u l=3u b=0       $ 1.7k, 4 ns bias settling
XRBN   GB    GN    VSS   rppd w=0.5u l=3u b=0       $ 1.7k, 4 ns bias settling

* pair and tail
XM1    VXP   GP    TAIL  VSS  sg13_lv_nmos w=48u l=0.13u ng=8  $ gm for 0.1 mV noise, short for 4 GHz
XM2    VXN   GN    TAIL  VSS  sg13_lv_nmos w=48u l=0.13u ng=8  $ gm for 0.1 mV noise, short for 4 GHz
XMT    TAIL  VBN   VSS   VSS  sg13_lv_nmos w=104u l=0.5u ng=52 $ 104 units, 1.04 mA

* loads
XRLP   VDD   VXP   VSS   rppd w=2u l=4.1u b=0       $ 550 ohm keeps VX above 0.72 V at ss_cold
XRLN   VDD   VXN   VSS   rppd w=2u l=4.1u b=0       $ 550 ohm keeps VX above 0.72 V at ss_cold

* output common mode
XRAP   VXP   VXC   VSS   rppd w=0.5u l=48u b=0      $ 25k, light on VX
XRAN   VXN   VXC   VSS   rppd w=0.5u l=48u b=0      $ 25k, light on VX
XCXC   VXC   VSS   cap_cmim w=10u l=10u              $ 150 fF, 84 uV ripple

* wake short
* Powered down, VX and VXC sit at VDD. At enable VX falls 0.31 V within a
* nanosecond but VXC follows through the averager, and SQ1 turns every
* millivolt between them into tens of millivolts at DP - DN. So VXC is tied to VXP
* and VXN while WK is high.
XWKI   WKB   WK    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum
XWKJ   WKB   WK    VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum
XSPN   VXP   WK    VXC   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum, little charge onto VXC at release
XSPP   VXP   WKB   VXC   VDD  sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum, little charge onto VXC at release
XSNN   VXN   WK    VXC   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum, little charge onto VXC at release
XSNP   VXN   WKB   VXC   VDD  sg13_lv_pmos w=1u l=0.13u ng=1    $ minimum, little charge onto VXC at release

* wire loads
XCWGB  GB    VSS   cparasitic c=5f
XCWGP  GP    VSS   cparasitic c=5f
XCWGN  GN    VSS   cparasitic c=5f
XCWXP  VXP   VSS   cparasitic c=5f
XCWXN  VXN   VSS   cparasitic c=5f
XCWT   TAIL  VSS   cparasitic c=5f

.ends input_pair
