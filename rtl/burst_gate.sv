// ----------------------------------------------------------------------------
// burst_gate.sv  EN and RST gating of the kansrd macro
// ----------------------------------------------------------------------------

module burst_gate (
    // A 200 MHz clock puts the 25 ns reset and the 50 ns ready time on whole
    // cycles, and its synchroniser adds only 10 to 15 ns to the 30 ns detection.
    input  logic       clk,
    input  logic       rst_n,

    // Settings in cycles, defaults in brackets. The defaults cover detection
    // delays of 5 to 30 ns. EN stays high 40 ns past the expected detection,
    // 10 ns more than the worst change of delay and synchroniser phase, and
    // a burst finds EN high for at least 65 ns. lead plus listen must stay
    // below period.
    input  logic [7:0] period,          // bit period (40)
    input  logic [7:0] lead,            // EN rise ahead of the expected detection (22)
    input  logic [7:0] listen,          // EN held after the expected detection (8)
    input  logic [7:0] reset_length,    // RST high after EN rises (6, 5 ns over the minimum)
    input  logic [3:0] miss_limit,      // empty windows before the search restarts (4)

    // macro
    input  logic       macro_out,
    output logic       macro_en,
    output logic       macro_rst,

    // received bit, valid for one cycle at the end of each window
    output logic       rx_bit,
    output logic       rx_valid,
    output logic       locked
);

    logic       out_meta, out_sync, out_last;
    logic [7:0] phase;
    logic [7:0] reset_count, reset_next;
    logic [3:0] misses;
    logic       hit;
    logic       detect, open_window, close_window, fall_back, en_next;

    // ------------------------------------------------------------------------
    // OUT synchroniser and rising edge
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {out_meta, out_sync, out_last} <= 3'b000;
        else        {out_meta, out_sync, out_last} <= {macro_out, out_meta, out_sync};

    // An edge still in the synchroniser when EN falls is dropped, so that it
    // cannot count as a hit in the next window.
    assign detect = out_sync & ~out_last & macro_en;

    // ------------------------------------------------------------------------
    // Window decisions
    // ------------------------------------------------------------------------
    // phase is 0 in the cycle after a detection. EN rises lead cycles before
    // the next expected detection and falls listen cycles after it. In search
    // EN stays high.
    always_comb begin
        open_window  = ~macro_en & (~locked | phase == period - lead - 8'd1);
        close_window = locked & macro_en & ~detect & phase == listen - 8'd1;
        fall_back    = close_window & ~hit & misses + 4'd1 == miss_limit;
        en_next      = open_window | (macro_en & ~(close_window & ~fall_back));

        if (open_window)            reset_next = reset_length;
        else if (reset_count != 0)  reset_next = reset_count - 8'd1;
        else                        reset_next = 8'd0;
    end

    // ------------------------------------------------------------------------
    // Bit-period counter and lock state
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase       <= 8'd0;
            locked      <= 1'b0;
            hit         <= 1'b0;
            misses      <= 4'd0;
            reset_count <= 8'd0;
            macro_en    <= 1'b0;
            macro_rst   <= 1'b1;
            rx_bit      <= 1'b0;
            rx_valid    <= 1'b0;
        end else begin
            if (detect || phase == period - 8'd1) phase <= 8'd0;
            else                                  phase <= phase + 8'd1;

            if (detect) begin
                locked <= 1'b1;
                hit    <= 1'b1;
                misses <= 4'd0;
            end else if (close_window) begin
                hit <= 1'b0;
                if (!hit)      misses <= misses + 4'd1;
                if (fall_back) locked <= 1'b0;
            end

            // RST is held high while EN is low, so that it is high whenever EN rises.
            reset_count <= reset_next;
            macro_en    <= en_next;
            macro_rst   <= ~en_next | reset_next != 8'd0;

            rx_valid <= close_window;
            if (close_window) rx_bit <= hit;
        end

endmodule
