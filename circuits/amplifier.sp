* ---------------------------------------------------------------------------
* amplifier.sp  detector amplifier with offset-cancellation loop
* ---------------------------------------------------------------------------

.subckt amplifier DP DN VYP VYN OUT EN RST T3 T2 VBN VBP VDD VSS

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------
XIENN   enb   EN    VSS   VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1
XIENP   enb   EN    VDD   VDD     sg13_lv_pmos w=1u l=0.13u ng=1
XIRSTN  rstb  RST   VSS   VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1
XIRSTP  rstb  RST   VDD   VDD     sg13_lv_pmos w=1u l=0.13u ng=1
XIOUTN  outb  OUT   VSS   VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1
XIOUTP  outb  OUT   VDD   VDD     sg13_lv_pmos w=1u l=0.13u ng=1
XIT2N   t2b   T2    VSS   VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1
XIT2P   t2b   T2    VDD   VDD     sg13_lv_pmos w=1u l=0.13u ng=1
XIT3N   t3b   T3    VSS   VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1
XIT3P   t3b   T3    VDD   VDD     sg13_lv_pmos w=1u l=0.13u ng=1
XIONN   onb   on    VSS   VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1
XIONP   onb   on    VDD   VDD     sg13_lv_pmos w=1u l=0.13u ng=1

* on = EN and not RST
XNOR1   on    enb   VSS   VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1
XNOR2   on    RST   VSS   VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1
XNOR3   nor1  enb   VDD   VDD     sg13_lv_pmos w=2u l=0.13u ng=1
XNOR4   on    RST   nor1  VDD     sg13_lv_pmos w=2u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Input pair and tail
* ---------------------------------------------------------------------------
XM1     VYN   DP    tail  VSS     sg13_lv_nmos w=100u l=0.25u ng=20
XM2     VYP   DN    tail  VSS     sg13_lv_nmos w=100u l=0.25u ng=20
XMT     tail  VBN   VSS   VSS     sg13_lv_nmos w=30u l=0.5u ng=30

* ---------------------------------------------------------------------------
* Averager and diode taps
* ---------------------------------------------------------------------------
XRAP    VYP   xp    VSS           rppd         w=0.5u l=3.19u b=0
XRBP    xp    mid   VSS           rppd         w=0.5u l=18.96u b=0
XRAN    VYN   xn    VSS           rppd         w=0.5u l=3.19u b=0
XRBN    xn    mid   VSS           rppd         w=0.5u l=18.96u b=0
XDP     xp    gdp   VDD   VDD     sg13_lv_pmos w=20u l=0.18u ng=4
XDN     xn    gdn   VDD   VDD     sg13_lv_pmos w=20u l=0.18u ng=4

* ---------------------------------------------------------------------------
* Cross-coupled mirror loads
* ---------------------------------------------------------------------------
XLP     VYP   glp   VDD   VDD     sg13_lv_pmos w=34u l=0.18u ng=4
XLN     VYN   gln   VDD   VDD     sg13_lv_pmos w=34u l=0.18u ng=4

* gate networks
* The capacitors carry the signal to the gates and the resistors carry the
* steering offset, so the mirror ratio holds at DC and at speed alike.
XRGDP   xp    gdp   VSS           rppd         w=0.5u l=25.89u b=0
XCGDP   xp    gdp                 cap_cmim     w=25u l=25u
XRGDN   xn    gdn   VSS           rppd         w=0.5u l=25.89u b=0
XCGDN   xn    gdn                 cap_cmim     w=25u l=25u
XRGLN   xp    gln   VSS           rppd         w=0.5u l=25.89u b=0
XCGLN   xp    gln                 cap_cmim     w=28u l=28u
XRGLP   xn    glp   VSS           rppd         w=0.5u l=25.89u b=0
XCGLP   xn    glp                 cap_cmim     w=28u l=28u

* ---------------------------------------------------------------------------
* Gain trim segments
* ---------------------------------------------------------------------------
XT3P    VYP   glp   s3p   VDD     sg13_lv_pmos w=6.5u l=0.18u ng=1
XK3P    s3p   t3b   VDD   VDD     sg13_lv_pmos w=2u l=0.13u ng=1
XT2P    VYP   glp   s2p   VDD     sg13_lv_pmos w=2.7u l=0.18u ng=1
XK2P    s2p   t2b   VDD   VDD     sg13_lv_pmos w=2u l=0.13u ng=1
XT3N    VYN   gln   s3n   VDD     sg13_lv_pmos w=6.5u l=0.18u ng=1
XK3N    s3n   t3b   VDD   VDD     sg13_lv_pmos w=2u l=0.13u ng=1
XT2N    VYN   gln   s2n   VDD     sg13_lv_pmos w=2.7u l=0.18u ng=1
XK2N    s2n   t2b   VDD   VDD     sg13_lv_pmos w=2u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Offset correction
* ---------------------------------------------------------------------------
XSA1    gdn   hold  sa1   VSS     sg13_lv_nmos w=4u l=0.5u ng=1
XSA2    glp   mid   sa2   VSS     sg13_lv_nmos w=4u l=0.5u ng=1
XRSA    sa1   sa2   VSS           rppd         w=0.5u l=153.58u b=0
XQA1    sa1   VBN   VSS   VSS     sg13_lv_nmos w=1u l=2u ng=1
XQA2    sa2   VBN   VSS   VSS     sg13_lv_nmos w=1u l=2u ng=1
XSB1    gln   hold  sb1   VSS     sg13_lv_nmos w=4u l=0.5u ng=1
XSB2    gdp   mid   sb2   VSS     sg13_lv_nmos w=4u l=0.5u ng=1
XRSB    sb1   sb2   VSS           rppd         w=0.5u l=153.58u b=0
XQB1    sb1   VBN   VSS   VSS     sg13_lv_nmos w=1u l=2u ng=1
XQB2    sb2   VBN   VSS   VSS     sg13_lv_nmos w=1u l=2u ng=1

* hold capacitor
* The capacitor returns to the averager midpoint rather than VSS, so the stored
* offset rides on the output common mode through power-down.
XCH     hold  mid                 cap_cmim     w=36u l=36u

* ---------------------------------------------------------------------------
* Offset transconductor
* ---------------------------------------------------------------------------
XOB1    ob1   VBN   VSS   VSS     sg13_lv_nmos w=0.15u l=8u ng=1
XOB2    ob1   ob1   VDD   VDD     sg13_lv_pmos w=5u l=1u ng=1
XOB3    ob3   ob1   VDD   VDD     sg13_lv_pmos w=0.15u l=3u ng=1
XOB4    ob3   ob3   VSS   VSS     sg13_lv_nmos w=1u l=1u ng=1
XOA1    oam   VYP   ot    VSS     sg13_lv_nmos w=0.3u l=4u ng=1
XOA2    oo    VYN   ot    VSS     sg13_lv_nmos w=0.3u l=4u ng=1
XOA3    oam   oam   VDD   VDD     sg13_lv_pmos w=1u l=12u ng=1
XOA4    oo    oam   VDD   VDD     sg13_lv_pmos w=1u l=12u ng=1

* tail, 1 um long while OUT is low and 16 um long while OUT is high
XOT1    ot    ob3   ok1   VSS     sg13_lv_nmos w=1u l=1u ng=1
XOT2    ok1   ob3   ok16  VSS     sg13_lv_nmos w=1u l=15u ng=1
XOS1    ok1   outb  ok16  VSS     sg13_lv_nmos w=1u l=0.13u ng=1
XOS2    ok16  on    VSS   VSS     sg13_lv_nmos w=1u l=0.13u ng=1

* output switch
XOW1    oo    on    hold  VSS     sg13_lv_nmos w=0.3u l=0.5u ng=1
XOW2    oo    onb   hold  VDD     sg13_lv_pmos w=0.3u l=0.5u ng=1

* ---------------------------------------------------------------------------
* Reset switch
* ---------------------------------------------------------------------------
XRN     VYP   RST   VYN   VSS     sg13_lv_nmos w=40u l=0.13u ng=4
XRP     VYP   rstb  VYN   VDD     sg13_lv_pmos w=40u l=0.13u ng=4

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
XCWVYP  VYP   VSS                 cparasitic   c=5f
XCWVYN  VYN   VSS                 cparasitic   c=5f
XCWXP   xp    VSS                 cparasitic   c=3f
XCWXN   xn    VSS                 cparasitic   c=3f
XCWTAIL tail  VSS                 cparasitic   c=3f
XCWMID  mid   VSS                 cparasitic   c=3f
XCWDP   DP    VSS                 cparasitic   c=3f
XCWDN   DN    VSS                 cparasitic   c=3f

.ends amplifier
