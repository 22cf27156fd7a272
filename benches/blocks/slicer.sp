slicer block bench
* ----------------------------------------------------------------------------
* slicer.sp  slicer threshold, delay and supply current
* ----------------------------------------------------------------------------

.param cm=0.6 en=1 vd0=0 vd1=0.7 tr=0.8u td=100n th=50n tf=0.8u

* supplies, the slicer alone on VDD
VDD    VDD   0     {vdd}
VAUX   VAX   0     {vdd}

* bias stand-ins, off with the enable
IBN    VAX   VBN   {10u*en}
XMBN   VBN   VBN   0     0    sg13_lv_nmos w=1u l=0.5u ng=1
IBP    VBP   0     {10u*en}
XMBP   VBP   VBP   VAX   VAX  sg13_lv_pmos w=2u l=0.5u ng=1

* enable
VEN    ENS   0     {en*vdd}
REN    ENS   EN    200

* differential input about cm, 4 kohm a side
VVD    VD    0     PWL(0 {vd0} {td} {vd0} {td+tr} {vd1} {td+tr+th} {vd1} {td+tr+th+tf} {vd0})
BYP    YPS   0     V = {cm} + v(VD)/2
BYN    YNS   0     V = {cm} - v(VD)/2
VAP    YPS   YPA   0     AC 0
VAN    YNS   YNA   0     AC 0
RYP    YPA   VYP   4k
RYN    YNA   VYN   4k

XDUT   VYP VYN EN OUT VBN VBP VDD 0  slicer

* pin load and the gates behind it
XCL    OUT   0     cparasitic c=20f
XLIP   OUTB  OUT   VAX   VAX  sg13_lv_pmos w=4u l=0.13u ng=1
XLIN   OUTB  OUT   0     0    sg13_lv_nmos w=2u l=0.13u ng=1

.options method=gear reltol=1e-4
.csparam vhalf={vdd/2}
.save v(VYP) v(VYN) v(OUT) i(VDD) i(VAP) i(VAN)

.control
set num_threads=1

* input capacitance of each side at the nominal common mode
alter VAP ac=1
ac lin 1 100meg 100meg
let cinp = abs(imag(i(VAP)/v(VYP)))/(2*pi*100e6)
set cinp_f = $&cinp
alter VAP ac=0
alter VAN ac=1
ac lin 1 100meg 100meg
let cinn = abs(imag(i(VAN)/v(VYN)))/(2*pi*100e6)
let cin = $cinp_f*1e15
if cinn > $cinp_f
  let cin = cinn*1e15
end
alter VAN ac=0
set cin_ff = $&cin

* threshold at three common modes, slow ramp
foreach c 0.6 0.45 0.85
  alterparam cm=$c
  reset
  tran 0.1n 1.8u 0 2n
  let vdp = v(VYP) - v(VYN)
  let thr = 9.999
  meas tran thr find vdp when v(OUT)=vhalf rise=1 > /dev/null
  let thr_mv = thr*1e3
  let thf = 9.999
  meas tran thf find vdp when v(OUT)=vhalf fall=1 > /dev/null
  let thf_mv = thf*1e3
  if $c = 0.6
    set thr_nom = $&thr
    set thr_nom_mv = $&thr_mv
    set thf_nom_mv = $&thf_mv
    meas tran iq avg i(VDD) from=50n to=95n > /dev/null
    let idd = -iq*1e6
    set idd_ua = $&idd
  end
  if $c = 0.45
    set thr_lo_mv = $&thr_mv
    set thf_lo_mv = $&thf_mv
  end
  if $c = 0.85
    set thr_hi_mv = $&thr_mv
    set thf_hi_mv = $&thf_mv
  end
end

* delay, 0.2 V/ns through the threshold
alterparam cm=0.6
alterparam vd0=-0.2
alterparam vd1=0.8
alterparam td=20n
alterparam tr=5n
alterparam th=1
reset
tran 2p 40n 0 5p
let vdp = v(VYP) - v(VYN)
let tin = 0
let tout = 1
meas tran tin when vdp=$thr_nom rise=1 > /dev/null
meas tran tout when v(OUT)=vhalf rise=1 > /dev/null
let delay = (tout - tin)*1e9
set delay_ns = $&delay

* enable low with a positive input
alterparam en=0
alterparam vd0=0.6
alterparam vd1=0.6
reset
tran 0.1n 200n 0 1n
let voff = 9.999
let ioff = -1
meas tran voff avg v(OUT) from=150n to=200n > /dev/null
meas tran ioff avg i(VDD) from=150n to=200n > /dev/null
let ipd = -ioff*1e6

echo "threshold_mv = $thr_nom_mv"
echo "threshold_lo_cm_mv = $thr_lo_mv"
echo "threshold_hi_cm_mv = $thr_hi_mv"
echo "fall_mv = $thf_nom_mv"
echo "fall_lo_cm_mv = $thf_lo_mv"
echo "fall_hi_cm_mv = $thf_hi_mv"
echo "delay_ns = $delay_ns"
echo "cin_ff = $cin_ff"
echo "idd_ua = $idd_ua"
echo "ipd_ua = $&ipd"
echo "out_en_low_v = $&voff"
.endc

.end
