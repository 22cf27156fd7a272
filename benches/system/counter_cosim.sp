kansrd burst_gate in d_cosim, bits one, zero, one
* ----------------------------------------------------------------------------
* counter_cosim.sp  burst-gating counter driving the macro's pins
* ----------------------------------------------------------------------------
* Run from the project's root by make counter-cosim, which builds the .vvp.

* ----------------------------------------------------------------------------
* bridges and counter, delays of picoseconds in place of the 1 ns defaults
* ----------------------------------------------------------------------------
* One threshold and no undefined band, because a clock that passes through
* the unknown state is seen as two rising edges.
.model adc   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac   dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)
.model gate  d_cosim(simulation="ivlng" sim_args=["build/counter_cosim.vvp"] delay=10p)

* ----------------------------------------------------------------------------
* 200 MHz clock, reset released at 21 ns
* ----------------------------------------------------------------------------
VCLK   CLK   0  PULSE(0 1.2 2.5n 100p 100p 2.4n 5n)
VRSTN  RSTN  0  PWL(0 0 21n 0 21.1n 1.2)

* ----------------------------------------------------------------------------
* OUT rises 20 ns into each one slot and falls 40 ns later, slots from 100 ns
* ----------------------------------------------------------------------------
VOUT   OUT   0  PWL(0 0 120n 0 120.1n 1.2 160n 1.2 160.1n 0
+                   520n 0 520.1n 1.2 560n 1.2 560.1n 0)

* ----------------------------------------------------------------------------
* counter
* ----------------------------------------------------------------------------
AIN    [CLK RSTN OUT] [clk_d rstn_d out_d] adc
AGATE  [clk_d rstn_d out_d] [en_d rst_d bit_d valid_d locked_d] gate
AOUT   [en_d rst_d bit_d valid_d locked_d] [ENS RSTS RX_BIT RX_VALID LOCKED] dac

* EN and RST pins through 200 ohm into 20 fF
RENS   ENS   EN   200
CEN    EN    0    20f
RRSTS  RSTS  RST  200
CRST   RST   0    20f

.control
set num_threads=1
save v(EN) v(RST) v(RX_BIT) v(RX_VALID)
tran 100p 700n

meas tran reset_ns trig v(EN) val=0.6 rise=1 targ v(RST) val=0.6 fall=1
meas tran read1 find v(RX_BIT) when v(RX_VALID)=0.6 fall=1
meas tran read2 find v(RX_BIT) when v(RX_VALID)=0.6 fall=2
meas tran read3 find v(RX_BIT) when v(RX_VALID)=0.6 fall=3

let bit1 = read1 gt 0.6
let bit2 = read2 gt 0.6
let bit3 = read3 gt 0.6
let reset_ns = reset_ns * 1e9
let bit_errors = (bit1 ne 1) + (bit2 ne 0) + (bit3 ne 1)
echo decoded bits $&bit1 $&bit2 $&bit3, sent 1 0 1
print reset_ns bit_errors
.endc

.end
