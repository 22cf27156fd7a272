detector core block testbench
* ----------------------------------------------------------------------------
* detector_core.sp  squarer gains, tau, coupling and CMFB margin
* ----------------------------------------------------------------------------

.param fc    = 4.1g
.param tone  = 23m
.param ton   = 10n
.param tedge = 300p
.param vyc   = {0.5*vdd}
.csparam vddc = {vdd}

.func rcos(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}

* ----------------------------------------------------------------------------
* supplies, bias and pins
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VDDC   vddc   0      {vdd}
VDDP   vddp   0      {vdd}
VEN    en     0      {vdd}
VRST   rst    0      0
VOUT   out    0      0

XBIAS  en vbn vbp vdd 0 bias

* ----------------------------------------------------------------------------
* tone path: 100 ohm source, input pair, core
* ----------------------------------------------------------------------------
Bsrc   src    0      v = tone * rcos((time - ton) / tedge) * sin(2*pi*fc*(time - ton))
Ep     sp     0      src    0     0.5
En     sn     0      src    0     -0.5
Rsp    sp     inp    50
Rsn    sn     inn    50
XIN    inp inn vxp vxn vxc 0 vbn vdd 0 input_pair

* amplifier output stand-in, 4 kohm a side
VYCM   ycm    0      DC {vyc} AC 0
VYD    yd     0      DC 0 AC 0
EYP    ysp    ycm    yd     0     0.5
EYN    ysn    ycm    yd     0     -0.5
RYP    ysp    vyp    4k
RYN    ysn    vyn    4k
RYC    ycm    vyc    4k

* code 0: slice gates on GR
XT     vxp vxn vxc vyp vyn vyc out rst en dp dn gp gn gr vb2 gr gr gr gr
+      vbn vbp vddc 0 detector_core

* amplifier input stand-in
XCAP   dp     0      cap_cmim w=10u l=10u
XCAN   dn     0      cap_cmim w=10u l=10u

* AC probes: differential current for tau, reference injection for the CMFB,
* each run alone
IDP    0      dp     DC 0 AC 0.5u
IDN    dn     0      DC 0 AC 0.5u
IREF   0      xt.vref DC 0 AC 0

* ----------------------------------------------------------------------------
* DC path: VX and U forced about their own bias
* ----------------------------------------------------------------------------
Rsp2   inp2   0      50
Rsn2   inn2   0      50
XIN2   inp2 inn2 vxr vxq vxc2 0 vbn vdd 0 input_pair

VXD    vxd    0      0
BXP    vxp2   0      v = v(vxc2) + 0.5*v(vxd)
BXN    vxn2   0      v = v(vxc2) - 0.5*v(vxd)

* slice gates follow GP/GN for a set bit and GR for a clear one
VU     vu     0      0
VB0    b0     0      0
VB1    b1     0      0
BGP    gp2    0      v = v(vb22) + 0.5*v(vu)
BGN    gn2    0      v = v(vb22) - 0.5*v(vu)
BGR    gr2    0      v = v(vb22)
BS0P   s0p2   0      v = v(gr2) + v(b0)*(v(gp2) - v(gr2))
BS0N   s0n2   0      v = v(gr2) + v(b0)*(v(gn2) - v(gr2))
BS1P   s1p2   0      v = v(gr2) + v(b1)*(v(gp2) - v(gr2))
BS1N   s1n2   0      v = v(gr2) + v(b1)*(v(gn2) - v(gr2))

RYP2   ycm2   vyp2   4k
RYN2   ycm2   vyn2   4k
RYC2   ycm2   vyc2   4k
VYCM2  ycm2   0      {vyc}

XD     vxp2 vxn2 vxc2 vyp2 vyn2 vyc2 out rst en dp2 dn2 gp2 gn2 gr2 vb22
+      s0p2 s0n2 s1p2 s1n2 vbn vbp vdd 0 detector_core
XCAP2  dp2    0      cap_cmim w=10u l=10u
XCAN2  dn2    0      cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* powered-down copy, bias and core with EN low
* ----------------------------------------------------------------------------
XBIASP 0 vbnp vbpp vddp 0 bias
RYP3   0      vyp3   4k
RYN3   0      vyn3   4k
RYC3   0      vyc3   4k
XP     vxc vxc vxc vyp3 vyn3 vyc3 0 0 0 dp3 dn3 gp3 gn3 gr3 vb23 gr3 gr3 gr3 gr3
+      vbnp vbpp vddp 0 detector_core

.option method=gear reltol=1e-4

.control
set num_threads=1
save dp dn vxp vxn vxc gp gn gr vyp vyn vyc vddc#branch vddp#branch
+ xt.vref xt.dm vb2 dp2 dn2

* ----------------------------------------------------------------------------
* operating point
* ----------------------------------------------------------------------------
op
let dm_ratio = v(xt.dm)/vddc
let vb2_v = v(vb2)
let vxc_v = v(vxc)
let ipd = -i(vddp)*1e6
echo "dm_ratio = $&dm_ratio"
echo "vb2_v = $&vb2_v"
echo "vxc_v = $&vxc_v"
echo "ipd_ua = $&ipd"

* ----------------------------------------------------------------------------
* small signal: tau, kappa, CMFB loop
* ----------------------------------------------------------------------------
ac dec 40 10k 10g
let zd = abs(v(dp)-v(dn))/1u
let r_low = zd[0]
let corner = r_low/sqrt(2)
let pole = 0
meas ac pole when zd=$&corner fall=1
let tau_ns = 1e9/(2*pi*pole)
let r_kohm = r_low/1e3
echo "tau_ns = $&tau_ns"
echo "r_half_kohm = $&r_kohm"

alter IDP acmag = 0
alter IDN acmag = 0
alter VYD acmag = 1
alter VYCM acmag = 1
ac dec 40 10k 10g
let kap_f = abs(v(gp)-v(gn))/abs(v(vyp)-v(vyn))
let kgr_f = abs(v(gr))/abs(v(vyc))
let kcm_f = abs(v(gp)+v(gn))/abs(v(vyp)+v(vyn))
let kap = 0
let kgr = 0
let kcm = 0
meas ac kap find kap_f at=100meg
meas ac kgr find kgr_f at=100meg
meas ac kcm find kcm_f at=100meg
set kappa = "$&kap"
echo "kappa = $&kap"
echo "kappa_gr = $&kgr"
echo "kappa_cm = $&kcm"

* closed-loop reference-to-DM response gives the loop gain as H/(1-H)
alter VYD acmag = 0
alter VYCM acmag = 0
alter IREF acmag = 1u
ac dec 40 10k 10g
let h = v(xt.dm)/v(xt.vref)
let loop = h/(1-h)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_dc = loop_db[0]
let unity = 0
meas ac unity when loop_db=0 fall=1
let udeg = -180
meas ac udeg find loop_deg at=$&unity
let cmfb_pm = 180 + udeg
let unity_mhz = unity/1e6
alter IREF acmag = 0

echo "cmfb_dc_db = $&loop_dc"
echo "cmfb_unity_mhz = $&unity_mhz"
echo "cmfb_pm_deg = $&cmfb_pm"

* ----------------------------------------------------------------------------
* SQ1 by DC secant at VX = +-50 mV
* ----------------------------------------------------------------------------
dc VXD -50m 50m 50m
let vd = v(dp2)-v(dn2)
let g_dc = (vd[0]+vd[2]-2*vd[1])/2/2.5e-3
let offset_mv = vd[1]*1e3
echo "g_dc_per_v = $&g_dc"
echo "offset_mv = $&offset_mv"

* ----------------------------------------------------------------------------
* SQ2 by DC secant at U = +-50 mV, four LSB codes
* ----------------------------------------------------------------------------
dc VU -50m 50m 50m
let vd = v(dp2)-v(dn2)
let k = (vd[0]+vd[2]-2*vd[1])/2/2.5e-3
let asym = 100*(vd[2]-vd[0])/(vd[0]+vd[2]-2*vd[1])
set k0 = "$&k"
echo "sq2_asymmetry_pct = $&asym"

alter VB0 dc = 1
dc VU -50m 50m 50m
let vd = v(dp2)-v(dn2)
let k = (vd[0]+vd[2]-2*vd[1])/2/2.5e-3
set k1 = "$&k"

alter VB0 dc = 0
alter VB1 dc = 1
dc VU -50m 50m 50m
let vd = v(dp2)-v(dn2)
let k = (vd[0]+vd[2]-2*vd[1])/2/2.5e-3
set k2 = "$&k"

alter VB0 dc = 1
dc VU -50m 50m 50m
let vd = v(dp2)-v(dn2)
let k = (vd[0]+vd[2]-2*vd[1])/2/2.5e-3
set k3 = "$&k"
alter VB0 dc = 0
alter VB1 dc = 0

let step1 = $k1/$k0
let step2 = $k2/$k1
let step3 = $k3/$k2
let ustar_mv = 1e3/($kappa*6.3*$k0)
echo "k0_per_v = $k0"
echo "k1_per_v = $k1"
echo "k2_per_v = $k2"
echo "k3_per_v = $k3"
echo "k_step1 = $&step1"
echo "k_step2 = $&step2"
echo "k_step3 = $&step3"
echo "ustar_mv = $&ustar_mv"

* full scale, the smaller side at U = +-0.5 V
* each side swept from zero, to start every point next to a converged one
dc VU 0 500m 50m
let vd = v(dp2)-v(dn2)
let fs = 1e3*(vd[10]-vd[0])
set fs_pos = "$&fs"
dc VU 0 -500m -50m
let vd = v(dp2)-v(dn2)
let fs_mv = 1e3*(vd[10]-vd[0])
echo "sq2_full_pos_mv = $fs_pos"
echo "sq2_full_neg_mv = $&fs_mv"
if $fs_pos < fs_mv
  let fs_mv = $fs_pos
end
echo "sq2_full_mv = $&fs_mv"

* ----------------------------------------------------------------------------
* SQ1 from a 4.1 GHz tone through the input pair
* ----------------------------------------------------------------------------
tran 1p 50n 0 10p
let vdt = v(dp)-v(dn)
let vx2 = (v(vxp)-v(vxn))^2
let idd = -i(vddc)
let before = 0
let after = 0
let msq = 0
let iq = 0
meas tran before avg vdt from=6n to=10n
meas tran after avg vdt from=40n to=50n
meas tran msq avg vx2 from=40n to=50n
meas tran iq avg idd from=6n to=10n
let g_tone = (after-before)/msq
let vx_peak_mv = sqrt(2*msq)*1e3
let idd_ma = iq*1e3
echo "vx_peak_mv = $&vx_peak_mv"
echo "g_tone_per_v = $&g_tone"
echo "idd_ma = $&idd_ma"
.endc

.end
