kansrd offset loop cold start
* ----------------------------------------------------------------------------
* cold_start.sp  hold capacitor released from 0 V and from VDD
* ----------------------------------------------------------------------------
.include $ROOT/circuits/kansrd.sp
.option klu

VDD   VDD  0    {vdd}
XDUT  INP INN EN RST TRIM3 TRIM2 TRIM1 TRIM0 OUT VDD 0 kansrd
COUT  OUT  0    20f

VENS  ENS  0    {vdd}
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

* ----------------------------------------------------------------------------
* testbench precharge of the hold node, opened at 10 ns
* ----------------------------------------------------------------------------
VIC   PRE  0    0
VSWC  SWC  0    PWL(0 1 10n 1 10.1n 0)
SPRE  PRE  xdut.xamp.hold SWC 0 SWPRE
.model SWPRE sw vt=0.5 vh=0.1 ron=100 roff=1e15

* ----------------------------------------------------------------------------
* testbench count of OUT's rising edges, one volt each
* ----------------------------------------------------------------------------
* A loop that regenerates again and again near the slicer threshold toggles
* OUT faster than the time step can follow, so the run from 0 V stops after
* four rising edges and reports no settling time instead of a simulator
* failure.
BCNT  0    CNT  I = max(ddt(v(out)), 0)/{vdd}
CCNT  CNT  0    1
SCNT  CNT  0    SWC  0 SWPRE

.control
set num_threads=1
save v(xdut.vyp) v(xdut.vyn) v(vdd) v(cnt)
stop when v(cnt) > 4
let done = 0

tran 10n 1m 0 200n
let finish = time[length(time)-1]
if finish < 0.999m
  echo cold start from 0 V: OUT toggled four times by $&finish s, no settling time
else
  let avy = abs(v(xdut.vyp)-v(xdut.vyn))
  meas tran settle_low when avy=10m fall=last
  set settle_low_s = "$&settle_low"
  let done = done + 1
end

let high = v(vdd)[0]
set done_s = "$&done"
alter VIC dc = $&high
* ngspice keeps the first run's stop condition met, so the second run goes
* without one
delete all
tran 10n 1m 0 200n
let finish = time[length(time)-1]
if finish < 0.999m
  echo cold start from VDD: OUT toggled four times by $&finish s, no settling time
else
  let avy = abs(v(xdut.vyp)-v(xdut.vyn))
  meas tran settle_high when avy=10m fall=last
  if $done_s > 0
    let longer = ($settle_low_s + settle_high + abs($settle_low_s - settle_high))/2
    let settle_us = longer*1e6
    echo settle_us = $&settle_us
  end
end
.endc
.end
