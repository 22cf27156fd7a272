amplifier block testbench
* ---------------------------------------------------------------------------
* amplifier.sp  block testbench of the detector amplifier
* ---------------------------------------------------------------------------

.param vcm = {0.68*vdd}
.param vid = 0
.param t2v = 0
.param t3v = 0
.csparam vddc = {vdd}

* ---------------------------------------------------------------------------
* Supplies and bias stand-in
* ---------------------------------------------------------------------------
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdd}
VSS  vss  0 0

IBN vdd vbn 10u
XBN vbn vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
IBP vbp vss 10u
XBP vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* bias lines pulled to their off levels while EN is low
SBN vbn vss enoff vss swclamp
SBP vdd vbp enoff vss swclamp
VENO enoff vss dc 0 pulse(0 0 0 1n 1n 1 2)
.model swclamp sw vt=0.6 vh=0.05 ron=100 roff=1e12

* ---------------------------------------------------------------------------
* Detector core stand-in, 5 kohm and 1 pF a side
* ---------------------------------------------------------------------------
VIP  sp  sp1 dc {vcm+vid/2} ac 0.5
VIPS sp1 vss dc 0 pulse(0 0 0 1n 1n 1 2)
VIN  sn  sn1 dc {vcm-vid/2} ac 0.5 180
VINS sn1 vss dc 0 pulse(0 0 0 1n 1n 1 2)
RSP  sp  dp  5k
RSN  sn  dn  5k
CSP  dp  vss 1p
CSN  dn  vss 1p

* ---------------------------------------------------------------------------
* Control pins, 200 ohm and 100 ps edges
* ---------------------------------------------------------------------------
VEN  en0  vss dc {vdd} pulse({vdd} {vdd} 0 100p 100p 1 2)
VRST rst0 vss dc 0 pulse(0 0 0 100p 100p 1 2)
VT2  t20  vss dc {t2v*vdd}
VT3  t30  vss dc {t3v*vdd}
REN  en0  en  200
RRST rst0 rst 200
RT2  t20  t2  200
RT3  t30  t3  200

* slicer stand-in, VYP against VYN with its 0.3 V threshold
BSL  out0 vss v = {vdd}*0.5*(1+tanh((v(vyp)-v(vyn)-0.3)/0.01))
ROUT out0 out 200
XCO  out  vss cparasitic c=20f

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------
XDUT dp dn vyp vyn out en rst t3 t2 vbn vbp vdda vss amplifier

* SQ2 coupling capacitor into its gates with the slicer input, and wire
XCLP vyp vss cap_cmim w=12.9u l=12.9u
XCLN vyn vss cap_cmim w=12.9u l=12.9u
XCWP vyp vss cparasitic c=20f
XCWN vyn vss cparasitic c=20f

* hold-node forcing for the cold-start runs, open unless its control is high
VHF  hf  vss dc 0
VHFC hfc vss dc 0 pulse(0 0 0 1n 1n 1 2)
SHF  xdut.hold hf hfc vss swforce
.model swforce sw vt=0.6 vh=0.05 ron=10 roff=1e15

.control
set num_threads=1
option reltol=1e-4 method=gear
save vyp vyn dp dn xdut.hold xdut.mid vdda#branch

* ---------------------------------------------------------------------------
* Operating point, no input
* ---------------------------------------------------------------------------
op
let vycm = (v(vyp)+v(vyn))/2
let vyidle = 1000*(v(vyp)-v(vyn))
let hold = v(xdut.hold)
set vycm0s = "$&vycm"
echo "vy_cm_v = $&vycm"
echo "vy_idle_mv = $&vyidle"
echo "hold_v = $&hold"

* ---------------------------------------------------------------------------
* Gain and trim steps, ratios taken at 10 MHz
* ---------------------------------------------------------------------------
ac lin 10 10meg 100meg
let gd = (v(vyp)-v(vyn))/(v(dp)-v(dn))
let g10 = mag(gd[0])
let g100 = mag(gd[9])
echo "gain_100meg = $&g100"
echo "gain_10meg = $&g10"
set g10s = "$&g10"

alterparam t2v = 1
reset
ac lin 10 10meg 100meg
let gd = (v(vyp)-v(vyn))/(v(dp)-v(dn))
let r = mag(gd[0])/$g10s
echo "gain_t2 = $&r"

alterparam t2v = 0
alterparam t3v = 1
reset
ac lin 10 10meg 100meg
let gd = (v(vyp)-v(vyn))/(v(dp)-v(dn))
let r = mag(gd[0])/$g10s
echo "gain_t3 = $&r"

alterparam t2v = 1
reset
ac lin 10 10meg 100meg
let gd = (v(vyp)-v(vyn))/(v(dp)-v(dn))
let r = mag(gd[0])/$g10s
echo "gain_t23 = $&r"

* ---------------------------------------------------------------------------
* Offset left by the loop with 10 mV at DP-DN
* ---------------------------------------------------------------------------
alterparam t2v = 0
alterparam t3v = 0
alterparam vid = 10m
reset
op
let vyo = 1000*(v(vyp)-v(vyn))
echo "vy_offset_mv = $&vyo"

alterparam vid = 25m
reset
op
let vyp25 = abs(1000*(v(vyp)-v(vyn)))
set s25 = "$&vyp25"
alterparam vid = -25m
reset
op
let vyr = abs(1000*(v(vyp)-v(vyn)))
if vyr < $s25
  let vyr = $s25
end
echo "vy_offset25_mv = $&vyr"

* ---------------------------------------------------------------------------
* Offset-loop gain from the closed-loop response, T = A/H - 1
* ---------------------------------------------------------------------------
alterparam vid = 0
reset
ac dec 20 100 10meg
let hcl = (v(vyp)-v(vyn))/(v(dp)-v(dn))
let aref = mag(hcl[90])
let tl = aref/hcl - 1
let tm = mag(tl)
let k = 0
let kc = -1
while k < 90
  if kc < 0
    if tm[k] < 1
      let kc = k
    end
  end
  let k = k + 1
end
let fu = frequency[kc]
let pm = 180 + 180/pi*ph(tl[kc])
let tauac = 1e6/(2*pi*fu)
echo "offset_pm_deg = $&pm"
echo "offset_tau_ac_us = $&tauac"

* ---------------------------------------------------------------------------
* Swing with the input overdriven, then reset against it
* ---------------------------------------------------------------------------
alter @vips[pulse] = [ 0 0.15 10e-9 100e-12 100e-12 1 2 ]
alter @vins[pulse] = [ 0 -0.15 10e-9 100e-12 100e-12 1 2 ]
alter @vrst[pulse] = [ 0 $&vddc 60e-9 100e-12 100e-12 1 2 ]
tran 0.1n 100n
let vdm = 1000*(v(vyp)-v(vyn))
let idm = -1000*i(vdda)
unlet idd
meas tran idd avg idm from=1n to=9n > /dev/null
echo "idd_ma = $&idd"
unlet swing_mv
meas tran swing_mv find vdm at=55n > /dev/null
let swing = swing_mv/1000
echo "swing_v = $&swing"
unlet rst
meas tran rst find vdm at=95n > /dev/null
echo "reset_mv = $&rst"

* ---------------------------------------------------------------------------
* Offset-loop time constant from a 2 mV input step
* ---------------------------------------------------------------------------
alter @vips[pulse] = [ 0 1e-3 1e-6 1e-9 1e-9 1 2 ]
alter @vins[pulse] = [ 0 -1e-3 1e-6 1e-9 1e-9 1 2 ]
alter @vrst[pulse] = [ 0 0 0 100e-12 100e-12 1 2 ]
tran 10n 30u 0 20n
let vdm = 1000*(v(vyp)-v(vyn))
unlet v1
meas tran v1 find vdm at=1.5u > /dev/null
unlet v2
meas tran v2 find vdm at=5u > /dev/null
unlet v3
meas tran v3 find vdm at=30u > /dev/null
let tau = 3.5/ln((v1-v3)/(v2-v3))
echo "offset_tau_us = $&tau"

* ---------------------------------------------------------------------------
* Hold droop with EN low, then recovery through a 25 ns reset
* ---------------------------------------------------------------------------
alter @vips[pulse] = [ 0 0 0 1e-9 1e-9 1 2 ]
alter @vins[pulse] = [ 0 0 0 1e-9 1e-9 1 2 ]
alter @ven[pulse] = [ $&vddc 0 1e-6 100e-12 100e-12 20e-6 1 ]
alter @veno[pulse] = [ 0 $&vddc 1e-6 100e-12 100e-12 20e-6 1 ]
alter @vrst[pulse] = [ 0 $&vddc 21e-6 100e-12 100e-12 25e-9 1 ]
tran 1n 21.2u 0 20n
let hm = 1000*(v(xdut.hold)-v(xdut.mid))
let vdm = 1000*(v(vyp)-v(vyn))
let vcm = (v(vyp)+v(vyn))/2
let idm = -1e6*i(vdda)
unlet h1
meas tran h1 find hm at=3u > /dev/null
unlet h2
meas tran h2 find hm at=20u > /dev/null
unlet h0
meas tran h0 find hm at=0.9u > /dev/null
unlet ioff
meas tran ioff avg idm from=5u to=20u > /dev/null
unlet yd
meas tran yd find vdm at=21.1u > /dev/null
unlet yc
meas tran yc find vcm at=21.1u > /dev/null
let droop = abs(h2-h1)/17e-3
let hstep = h2-h0
let ycd = 1000*(yc-$vycm0s)
echo "droop_mv_per_ms = $&droop"
echo "hold_shift_en_mv = $&hstep"
echo "idd_off_ua = $&ioff"
echo "en_vy_offset_mv = $&yd"
echo "en_vy_cm_shift_mv = $&ycd"

* ---------------------------------------------------------------------------
* Cold starts from a hold capacitor at 0 V and at VDD
* ---------------------------------------------------------------------------
alter @ven[pulse] = [ $&vddc $&vddc 0 100e-12 100e-12 1 2 ]
alter @veno[pulse] = [ 0 0 0 100e-12 100e-12 1 2 ]
alter @vrst[pulse] = [ 0 0 0 100e-12 100e-12 1 2 ]
alter @vhfc[pulse] = [ $&vddc 0 10e-9 1e-9 1e-9 1 2 ]
alter vhf dc = 0
tran 10n 4m 0 200n
let vdm = 1000*(v(vyp)-v(vyn))
let late = vdm[length(vdm)-1]
let bad = abs(vdm-late) gt 5
let tb = time*bad
let ts = 1e6*vecmax(tb)
echo "cold_start0_us = $&ts"
alter vhf dc = $&vddc
tran 10n 4m 0 200n
let vdm = 1000*(v(vyp)-v(vyn))
let late = vdm[length(vdm)-1]
let bad = abs(vdm-late) gt 5
let tb = time*bad
let ts = 1e6*vecmax(tb)
echo "cold_start1_us = $&ts"
.endc
.end
