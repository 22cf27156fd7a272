input pair burst and enable transient
* ----------------------------------------------------------------------------
* input_pair.sp  input pair burst response and bias settling
* ----------------------------------------------------------------------------

* timing
.param tenable = 2n
.param tburst  = 60n
.param tedge   = 300p
.param tlen    = 5n
.param fc      = 4.1g
.param amp     = 40m

.func rcos(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}

* supplies
Vdd    vdd    0      {vdd}
Vaux   aux    0      {vdd}

* bias stand-in
* The unit reference runs from the start, and VBN is its voltage switched on
* at tenable, so the pair sees a clean step rather than the bias block's ramp.
Iref   aux    vref   10u
XMREF  vref   vref   0      0     sg13_lv_nmos w=1u l=0.5u ng=1
Bvbn   vbn    0      v = v(vref) * rcos((time - tenable) / 100p)

* burst through the 100 ohm source
Bsrc   src    0      v = amp * rcos((time - tburst) / tedge) * rcos((tburst + tlen - time) / tedge) * sin(2*pi*fc*(time - tburst))
Ep     sp     0      src    0     0.5
En     sn     0      src    0     -0.5
Rsp    sp     inp    50
Rsn    sn     inn    50

Xdut   inp inn vxp vxn vxc 0 vbn vdd 0 input_pair

* squarer load
Vsq    sq     0      0.3
XSQP   aux    vxp    sq     0     sg13_lv_nmos w=4u l=0.3u ng=1
XSQN   aux    vxn    sq     0     sg13_lv_nmos w=4u l=0.3u ng=1
XSRP   aux    vxc    sq     0     sg13_lv_nmos w=4u l=0.3u ng=1
XSRN   aux    vxc    sq     0     sg13_lv_nmos w=4u l=0.3u ng=1
XCWP   vxp    0      cparasitic c=10f
XCWN   vxn    0      cparasitic c=10f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vxp) v(vxn) v(vxc) v(vdd) i(vdd)
tran 1p 67n 0 10p

* quiet bias before the burst
let cm = (v(vxp) + v(vxn)) / 2
let idd = -i(vdd) * 1e3
meas tran vx_cm_v avg cm from=50n to=58n
meas tran vxc_v avg v(vxc) from=50n to=58n
meas tran idd_ma avg idd from=50n to=58n

* enable settling, last time outside 5 mV
let outside = (abs(cm - vx_cm_v) gt 5m) * (time lt 58n)
let settle = (vecmax(time * outside) - 2n) * 1e9
echo "settle_ns = $&settle"

* burst
let vd = abs(v(vxp) - v(vxn)) * 1e3
meas tran vx_peak_mv max vd from=60n to=66n
.endc

.end
