amplifier block testbench
* ----------------------------------------------------------------------------
* amplifier.sp  block testbench of the detector amplifier
* ----------------------------------------------------------------------------

.param vcm  = {0.68*vdd}
.param vid  = 0
.param code = 3
.param iy   = 0
.param ain  = 0.5
.csparam vddc = {vdd}

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
* The bias cell has its own supply so that idd is the amplifier's alone.
VDD   vdd   0     {vdd}
VDDB  vddb  0     {vdd}
XBIAS en    vbn   vbp   vddb  0     bias

* ----------------------------------------------------------------------------
* detector core stand-in, 8 kohm a side at its common mode
* ----------------------------------------------------------------------------
VIP   sp    sp1   dc {vcm+vid/2} ac {ain}
VIPS  sp1   0     dc 0 pulse(0 0 0 1n 1n 1 2)
VIN   sn    sn1   dc {vcm-vid/2} ac {ain} 180
VINS  sn1   0     dc 0 pulse(0 0 0 1n 1n 1 2)
RSP   sp    dp    8k
RSN   sn    dn    8k

* ----------------------------------------------------------------------------
* control pins, 200 ohm and 100 ps edges
* ----------------------------------------------------------------------------
VEN   en0   0     dc {vdd} pulse({vdd} {vdd} 0 100p 100p 1 2)
VRST  rst0  0     dc 0 pulse(0 0 0 100p 100p 1 2)
REN   en0   en    200
RRST  rst0  rst   200

* slicer stand-in, VYP against VYN at its 0.3 V threshold
BSL   out0  0     v = {vdd}*0.5*(1+tanh((v(vyp)-v(vyn)-0.3)/0.01))
ROUT  out0  out   200
XCO   out   0     cparasitic c=20f

* ----------------------------------------------------------------------------
* trim switches as in trim_dac, MSB code = 2*TRIM3 + TRIM2
* ----------------------------------------------------------------------------
VG3   g3    0     {code >= 1 ? vdd : 0}
VG2   g2    0     {code >= 2 ? vdd : 0}
VG1   g1    0     {code >= 3 ? vdd : 0}
XS3   d3p   g3    d3n   0     sg13_lv_nmos w=12u l=0.13u ng=4
XS2   d2p   g2    d2n   0     sg13_lv_nmos w=20u l=0.13u ng=4
XS1   d1p   g1    d1n   0     sg13_lv_nmos w=24u l=0.13u ng=8

* ----------------------------------------------------------------------------
* device under test and loads
* ----------------------------------------------------------------------------
XDUT  dp dn vyp vyn vyc out en rst rstc wk d1p d1n d2p d2n d3p d3n vbn vbp
+     vdd 0 amplifier
XCRC  rstc  0     cparasitic c=5f
XCWK  wk    0     cparasitic c=10f

* SQ2 coupling capacitors into 150 fF of gate, slicer input and wire
XCLP  vyp   lp    cap_cmim w=31.6u l=31.6u
XGLP  lp    0     cparasitic c=150f
XCLN  vyn   ln    cap_cmim w=31.6u l=31.6u
XGLN  ln    0     cparasitic c=150f
XCSP  vyp   0     cparasitic c=10f
XCSN  vyn   0     cparasitic c=10f
XCWP  vyp   0     cparasitic c=10f
XCWN  vyn   0     cparasitic c=10f
XCLC  vyc   lc    cap_cmim w=31.6u l=31.6u
XGLC  lc    0     cparasitic c=150f

* differential test current into the outputs, open except in the ro run
IYP   0     vyp   dc 0 ac {iy}
IYN   0     vyn   dc 0 ac {-iy}

* replica of one averager half, measured for the ro ratio
* Keep its geometry equal to XRAP in the amplifier.
VRR   rr    0     0.1
XRR   rr    0     0     rppd w=1u l=170u b=0

.control
set num_threads=1
option reltol=1e-4 method=gear
save vyp vyn dp dn sp sn vyc out xdut.hold vdd#branch vrr#branch

* ----------------------------------------------------------------------------
* operating point, no input
* ----------------------------------------------------------------------------
op
let vycm = v(vyc)
let vyidle = 1000*(v(vyp)-v(vyn))
let rhalf = 0.1/abs(i(vrr))
set rhalfs = "$&rhalf"
let rhalfk = rhalf/1000
echo "vyc_v = $&vycm"
echo "vy_idle_mv = $&vyidle"
echo "r_half_kohm = $&rhalfk"

* ----------------------------------------------------------------------------
* gain at each MSB code, flatness and input capacitance
* ----------------------------------------------------------------------------
foreach k 0 1 2 3
  alterparam code = $k
  reset
  ac lin 10 10meg 100meg
  let b = mag((v(vyp)-v(vyn))/(v(dp)-v(dn)))
  let b10 = b[0]
  let flat = 20*log10(b[9]/b[0])
  echo "b_code$k = $&b10"
  echo "flat_db_code$k = $&flat"
  set flat$k = "$&flat"
end

* input capacitance at DP, code 3 still loaded
let ydp = (v(sp)-v(dp))/8k/v(dp)
let cin = 1e15*imag(ydp)/(2*pi*frequency)
let cin_max = vecmax(cin)
echo "cin_dp_ff = $&cin_max"

* worst flatness over the codes
let flat_worst = $flat0
foreach f $flat1 $flat2 $flat3
  if abs($f) > abs(flat_worst)
    let flat_worst = $f
  end
end
echo "flatness_db = $&flat_worst"

* ----------------------------------------------------------------------------
* device output resistance against the averager half, code 3
* ----------------------------------------------------------------------------
alterparam code = 3
alterparam iy = 0.5
alterparam ain = 0
reset
ac lin 1 1meg 1meg
let yhalf = real(1/(v(vyp)-v(vyn)))
let rdev = 1/(yhalf - 1/$rhalfs)
let ro_ratio = rdev/$rhalfs
echo "ro_ratio = $&ro_ratio"
alterparam iy = 0
alterparam ain = 0.5

* ----------------------------------------------------------------------------
* cancelled VY offset for 25 mV at DP - DN, code 3
* ----------------------------------------------------------------------------
alterparam vid = 25m
reset
op
let vyp25 = 1000*(v(vyp)-v(vyn))
let hp25 = v(xdut.hold)-v(vyc)
echo "vy_offset_p25_mv = $&vyp25"
echo "hold_p25_v = $&hp25"
alterparam vid = -25m
reset
op
let vym25 = 1000*(v(vyp)-v(vyn))
let hm25 = v(xdut.hold)-v(vyc)
echo "vy_offset_m25_mv = $&vym25"
echo "hold_m25_v = $&hm25"

* ----------------------------------------------------------------------------
* offset loop, T = A/H - 1 from the closed-loop gain
* ----------------------------------------------------------------------------
* The loop is an integrator, so A is the plateau taken at 1 MHz.
alterparam vid = 0
reset
ac dec 20 100 1meg
let hcl = (v(vyp)-v(vyn))/(v(dp)-v(dn))
let aref = mag(hcl[length(hcl)-1])
let tl = aref/hcl - 1
let tm = mag(tl)
let tph = 180/pi*cph(tl)
unlet fu
meas ac fu when tm=1 fall=1
unlet phu
meas ac phu find tph at=fu
let pm = 180 + phu
let tau = 1e6/(2*pi*fu)
echo "offset_pm_deg = $&pm"
echo "offset_tau_us = $&tau"

* ----------------------------------------------------------------------------
* idle current and saturated VY, code 0 overdriven by 0.3 V
* ----------------------------------------------------------------------------
alterparam code = 0
reset
alter @vips[pulse] = [ 0 0.15 20e-9 100e-12 100e-12 1 2 ]
alter @vins[pulse] = [ 0 -0.15 20e-9 100e-12 100e-12 1 2 ]
tran 0.1n 80n
let vdm = v(vyp)-v(vyn)
let idm = -1000*i(vdd)
unlet idd_ma
meas tran idd_ma avg idm from=5n to=18n
unlet vy_sat_v
meas tran vy_sat_v find vdm at=75n
echo "idd_ma = $&idd_ma"
echo "vy_sat_v = $&vy_sat_v"

* ----------------------------------------------------------------------------
* hold drift over 1 ms powered down, code 3 with 25 mV at DP - DN
* ----------------------------------------------------------------------------
* RST stays high for 25 ns after EN rises, as on the macro, and VY is read
* 100 ns after EN, long before the loop moves the hold again.
alterparam code = 3
alterparam vid = 25m
reset
alter @vips[pulse] = [ 0 0 0 1e-9 1e-9 1 2 ]
alter @vins[pulse] = [ 0 0 0 1e-9 1e-9 1 2 ]
alter @ven[pulse] = [ $&vddc 0 2e-6 100e-12 100e-12 1e-3 1 ]
alter @vrst[pulse] = [ 0 $&vddc 2e-6 100e-12 100e-12 1.000025e-3 1 ]
tran 10n 1.0022e-3 0 2e-6
let vdm = 1000*(v(vyp)-v(vyn))
unlet vy_before
meas tran vy_before find vdm at=1.9e-6
unlet vy_after
meas tran vy_after find vdm at=1.0021e-3
let drift = vy_after - vy_before
echo "hold_drift_mv = $&drift"
.endc
.end
