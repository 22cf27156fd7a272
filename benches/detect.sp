kansrd detect at code 8, no noise
* ----------------------------------------------------------------------------
* detect.sp  40 mV burst at the untrimmed code
* ----------------------------------------------------------------------------
.include $ROOT/circuits/kansrd.sp
.option klu method=trap

VDD   VDD  0    {vdd}
XDUT  INP INN EN RST TRIM3 TRIM2 TRIM1 TRIM0 OUT VDD 0 kansrd
COUT  OUT  0    20f

* ----------------------------------------------------------------------------
* pins through 200 ohm, code 8
* ----------------------------------------------------------------------------
VENS  ENS  0    {vdd}
RENS  ENS  EN   200
VRSTS RSTS 0    PWL(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
RRSTS RSTS RST  200
VT3   TS3  0    {vdd}
RT3   TS3  TRIM3 200
VT2   TS2  0    0
RT2   TS2  TRIM2 200
VT1   TS1  0    0
RT1   TS1  TRIM1 200
VT0   TS0  0    0
RT0   TS0  TRIM0 200

* ----------------------------------------------------------------------------
* 40 mV burst at 15 ns from a 100 ohm differential source
* ----------------------------------------------------------------------------
.param peak=40m onset=15n
BBURST SB  0    V = peak*sin(2*pi*4.1e9*(time-onset))*(time<onset ? 0 : time<onset+0.3n ? 0.5*(1-cos(pi/0.3n*(time-onset))) : time<onset+4.7n ? 1 : time<onset+5n ? 0.5*(1+cos(pi/0.3n*(time-onset-4.7n))) : 0)
BSP   SP   0    V = 0.5*v(SB)
BSN   SN   0    V = -0.5*v(SB)
RSP   SP   INP  50
RSN   SN   INN  50

.control
set num_threads=1
save v(out) v(vdd)
tran 25p 50n 0 25p
let half = v(vdd)[0]/2
meas tran rise_s when v(out)=$&half rise=1 td=11.05n
let detect_ns = (rise_s - 15n)*1e9
echo detect_ns = $&detect_ns
.endc
.end
