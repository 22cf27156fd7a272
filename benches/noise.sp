input pair noise and gain
* ----------------------------------------------------------------------------
* noise.sp  input-referred noise and gain of the input pair
* ----------------------------------------------------------------------------

* supplies and bias
Vdd    vdd    0      {vdd}
Vaux   aux    0      {vdd}
Iref   aux    vbn    10u
XMREF  vbn    vbn    0      0     sg13_lv_nmos w=1u l=0.5u ng=1

* 100 ohm differential source, noiseless
Vsrc   src    0      dc 0 ac 1
Ep     sp     0      src    0     0.5
En     sn     0      src    0     -0.5
Rsp    sp     inp    50     noisy=0
Rsn    sn     inn    50     noisy=0

Xdut   inp inn vxp vxn vxc 0 vbn vdd 0 input_pair

* squarer load
Vsq    sq     0      0.3
XSQP   aux    vxp    sq     0     sg13_lv_nmos w=4u l=0.3u ng=1
XSQN   aux    vxn    sq     0     sg13_lv_nmos w=4u l=0.3u ng=1
XSRP   aux    vxc    sq     0     sg13_lv_nmos w=4u l=0.3u ng=1
XSRN   aux    vxc    sq     0     sg13_lv_nmos w=4u l=0.3u ng=1
XCWP   vxp    0      cparasitic c=10f
XCWN   vxn    0      cparasitic c=10f

.control
set num_threads=1

* gain at the carrier
ac lin 3 4.0g 4.2g
let vdiff = mag(v(vxp) - v(vxn))
meas ac gain find vdiff at=4.1g

* noise, 3 to 5 GHz
noise v(vxp,vxn) vsrc lin 201 3g 5g 1
setplot noise2
set plainlet
let pair_p = onoise_total_n.xdut.xm1.nsg13_lv_nmos_idid
let pair_n = onoise_total_n.xdut.xm2.nsg13_lv_nmos_idid
let load_p = onoise_total_n.xdut.xrlp.nr1_body thermal noise
let load_n = onoise_total_n.xdut.xrln.nr1_body thermal noise
unset plainlet
let pair = sqrt(pair_p^2 + pair_n^2)
let load = sqrt(load_p^2 + load_n^2)
let others = sqrt(abs(onoise_total^2 - pair^2 - load^2))
let out_uv = onoise_total * 1e6
let pair_uv = pair * 1e6
let load_uv = load * 1e6
let others_uv = others * 1e6
let vn = inoise_total * 1e6
echo "output noise $&out_uv uV rms: pair channels $&pair_uv, rppd loads $&load_uv, the rest $&others_uv"

* Withhold the figure when the pair or the rppd loads are silent, or the total
* is not a number, so that a broken noise model fails the row.
if (pair > 0.2 * onoise_total) & (load > 0.2 * onoise_total) & (vn > 0) & (vn < 1e5)
  echo "vn_uv = $&vn"
else
  echo "error: device noise missing or total not a number"
end
.endc

.end
