// ----------------------------------------------------------------------------
// macro_model.sv  behavioural kansrd macro for the counter testbench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module macro_model (
    input  logic en,
    input  logic rst,
    input  logic burst,
    output logic out
);

    // ------------------------------------------------------------------------
    // Settings, written by the testbench
    // ------------------------------------------------------------------------
    real    detect_min   = 5.0;      // ns, burst onset to OUT rise
    real    detect_max   = 30.0;
    logic   extremes     = 1'b0;     // each delay at the minimum or the maximum
    real    hold         = 60.0;     // ns, OUT high after it rises
    real    false_rate   = 0.0;      // false alarms per us while listening
    integer delay_seed   = 11;
    integer alarm_seed   = 23;

    // counts, read by the testbench
    integer violations   = 0;        // EN and RST timing broken
    integer unready      = 0;        // bursts that found the macro not listening
    integer false_alarms = 0;

    localparam real READY = 50.0;
    localparam real RESET = 25.0;

    real    en_rise  = 0.0;
    real    rst_rise = 0.0;
    integer ticket   = 0;

    initial out = 1'b0;

    function automatic logic listening();
        return en === 1'b1 && rst === 1'b0 && $realtime - en_rise >= READY && out === 1'b0;
    endfunction

    // ------------------------------------------------------------------------
    // EN and RST timing
    // ------------------------------------------------------------------------
    always @(posedge en) begin
        en_rise = $realtime;
        if (rst !== 1'b1) begin
            violations++;
            $display("%t: EN rose with RST low", $realtime);
        end
    end

    always @(posedge rst) rst_rise = $realtime;

    // 10 ps slack keeps a whole-cycle pulse from failing on rounding
    always @(negedge rst)
        if (en === 1'b1 && ($realtime - en_rise < RESET - 0.01 || $realtime - rst_rise < RESET - 0.01)) begin
            violations++;
            $display("%t: RST released %0.1f ns after EN rose", $realtime, $realtime - en_rise);
        end

    // power-down or reset clears OUT and cancels a detection under way
    always @(negedge en or posedge rst) begin
        out = 1'b0;
        ticket++;
    end

    // ------------------------------------------------------------------------
    // Detection
    // ------------------------------------------------------------------------
    task automatic fire(input real delay);
        integer own;
        own = ticket;
        #(delay);
        if (own != ticket) return;
        out = 1'b1;
        #(hold);
        if (own == ticket) out = 1'b0;
    endtask

    function automatic real detect_delay();
        if (extremes) return $dist_uniform(delay_seed, 0, 1) ? detect_max : detect_min;
        return detect_min + (detect_max - detect_min) * $dist_uniform(delay_seed, 0, 1000) / 1000.0;
    endfunction

    always @(posedge burst)
        if (listening())
            fire(detect_delay());
        else if (en === 1'b1) begin
            unready++;
            $display("%t: burst while the macro is not ready", $realtime);
        end

    // Poisson false alarms, drawn in ps
    initial forever
        if (false_rate > 0.0) begin
            #($dist_exponential(alarm_seed, $rtoi(1.0e6 / false_rate)) * 1.0e-3);
            if (false_rate > 0.0 && listening()) begin
                false_alarms++;
                fire(0.0);
            end
        end else
            #100;

endmodule
