bias start-up after a slow supply ramp
* ----------------------------------------------------------------------------
* startup.sp  bias start-up after a slow supply ramp
* ----------------------------------------------------------------------------

* supply ramp, enable tied high
VDD    VDD   0     PWL(0 0 10u {vdd})
REN    VDD   EN    10k

XDUT   EN VBN VBP VDD 0  bias

* distributed gate loads and wire
XLN    0     VBN   0     0    sg13_lv_nmos w=180u l=0.5u ng=36
XLP    VDD   VBP   VDD   VDD  sg13_lv_pmos w=80u l=0.5u ng=16
XCWN   VBN   0     cparasitic c=40f
XCWP   VBP   0     cparasitic c=30f

* reference replica at VBN, two units, drain near the reference's own
VDR    DRS   0     0.5
VMR    DRS   DR    0
XMR    DR    VBN   0     0    sg13_lv_nmos w=2u l=0.5u ng=2

.options method=gear reltol=1e-4
.save i(VMR)

.control
set num_threads=1
tran 10n 20u 0 20n
let ir = i(VMR)
meas tran iend avg ir from=19u to=20u > /dev/null
let iref = iend*1e6
echo "iref_ua = $&iref"
.endc

.end
