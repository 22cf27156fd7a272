bias block bench
* ----------------------------------------------------------------------------
* bias.sp  bias enable settling and supply current
* ----------------------------------------------------------------------------

* supplies
VDD    VDD   0     {vdd}
VLOAD  VLD   0     {vdd}

* enable 200 ns low, then high
VEN    ENS   0     PWL(0 0 200n 0 200.1n {vdd})
REN    ENS   EN    200

XDUT   EN VBN VBP VDD 0  bias

* distributed gate loads and wire
XLN    0     VBN   0     0    sg13_lv_nmos w=180u l=0.5u ng=36
XLP    VLD   VBP   VLD   VLD  sg13_lv_pmos w=80u l=0.5u ng=16
XCWN   VBN   0     cparasitic c=40f
XCWP   VBP   0     cparasitic c=30f

* unit devices
VDU    DU    0     0.6
VMN    DU    DN    0
XMU    DN    VBN   0     0    sg13_lv_nmos w=1u l=0.5u ng=1
VSU    SUP   0     {vdd-0.6}
VMP    SP    SUP   0
XMPU   SP    VBP   VLD   VLD  sg13_lv_pmos w=2u l=0.5u ng=1

.options method=gear reltol=1e-4
.csparam vhalf={vdd/2}
.save i(VDD) i(VMN) i(VMP) v(EN)

.control
set num_threads=1
tran 20p 500n 0 50p
let iu  = i(VMN)
let ip  = i(VMP)
let idd = -i(VDD)
meas tran ipd   avg idd from=100n to=195n > /dev/null
meas tran ion   avg idd from=450n to=500n > /dev/null
meas tran ifin  avg iu  from=480n to=500n > /dev/null
meas tran ipfin avg ip  from=480n to=500n > /dev/null
meas tran ten   when v(EN)=vhalf rise=1 > /dev/null

* last exit from the 5 % band after the edge, the run's end if none
let err = abs(iu/ifin - 1)
let tlast = 500n
let tlastp = 500n
meas tran tlast when err=0.05 fall=last from=200n > /dev/null
let settle = (tlast - ten)*1e9
if err[length(err)-1] > 0.05
  let settle = 1e3
end
let errp = abs(ip/ipfin - 1)
meas tran tlastp when errp=0.05 fall=last from=200n > /dev/null
let settlep = (tlastp - ten)*1e9
if errp[length(errp)-1] > 0.05
  let settlep = 1e3
end

let pd_ua  = ipd*1e6
let on_ua  = ion*1e6
let iu_ua  = ifin*1e6
let ipu_ua = ipfin*1e6
echo "settle_ns = $&settle"
echo "settlep_ns = $&settlep"
echo "iunit_ua = $&iu_ua"
echo "iunitp_ua = $&ipu_ua"
echo "ipd_ua = $&pd_ua"
echo "idd_ua = $&on_ua"
.endc

.end
