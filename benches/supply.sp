kansrd supply current on and powered down
* ----------------------------------------------------------------------------
* supply.sp  idle and powered-down current from a transient
* ----------------------------------------------------------------------------
.include $ROOT/circuits/kansrd.sp
.option klu

VDD   VDD  0    {vdd}
XDUT  INP INN EN RST TRIM3 TRIM2 TRIM1 TRIM0 OUT VDD 0 kansrd
COUT  OUT  0    20f

* ----------------------------------------------------------------------------
* pins, EN falls at 200 ns
* ----------------------------------------------------------------------------
VENS  ENS  0    PWL(0 {vdd} 200n {vdd} 200.1n 0)
RENS  ENS  EN   200
VRSTS RSTS 0    0
RRSTS RSTS RST  200
VT3   TS3  0    {vdd}
RT3   TS3  TRIM3 200
VT2   TS2  0    0
RT2   TS2  TRIM2 200
VT1   TS1  0    0
RT1   TS1  TRIM1 200
VT0   TS0  0    0
RT0   TS0  TRIM0 200
RSP   INP  0    50
RSN   INN  0    50

.control
set num_threads=1
save i(vdd)
tran 100p 400n 0 1n
meas tran ion avg i(vdd) from=100n to=200n
meas tran ioff avg i(vdd) from=350n to=400n
let idd_ma = -ion*1e3
let ipd_ua = -ioff*1e6
echo idd_ma = $&idd_ma
echo ipd_ua = $&ipd_ua
.endc
.end
