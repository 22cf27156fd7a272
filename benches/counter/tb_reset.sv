// ----------------------------------------------------------------------------
// tb_reset.sv  unknown outputs of the burst-gating counter after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

    logic clk = 1'b0, rst_n, macro_out;
    logic en, rst, rx_bit, rx_valid, locked;

    always #2.5 clk = ~clk;

    burst_gate dut (
        .clk, .rst_n, .period(8'd40), .lead(8'd22), .listen(8'd8), .reset_length(8'd6),
        .miss_limit(4'd4), .macro_out, .macro_en(en), .macro_rst(rst), .rx_bit, .rx_valid, .locked
    );

    integer unknowns = 0;
    integer samples  = 0;

    task automatic sample();
        logic [4:0] outputs;
        outputs = {en, rst, rx_bit, rx_valid, locked};
        samples++;
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i])) unknowns++;
    endtask

    // OUT pulses of 60 ns every 200 ns, as from a tracked stream
    task automatic stream(input integer bits);
        repeat (bits) begin
            #20 macro_out = 1'b1;
            #60 macro_out = 1'b0;
            #120;
        end
    endtask

    // Every output is sampled on each falling clock edge from the first
    // reset on. OUT is high and then unknown during reset, which the
    // synchroniser must not pass on.
    initial begin
        $timeformat(-9, 1, " ns", 0);
        macro_out = 1'b1;
        rst_n     = 1'b0;
        #1 sample();
        #10 macro_out = 1'bx;
        #20 @(negedge clk) begin
            macro_out = 1'b0;
            rst_n     = 1'b1;
        end
        stream(20);

        // second reset, asynchronous, while tracking
        #33.3 rst_n = 1'b0;
        #0.1 sample();
        macro_out = 1'bx;
        #50 @(negedge clk) begin
            macro_out = 1'b0;
            rst_n     = 1'b1;
        end
        stream(10);
        #2000;

        $display("samples %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    always @(negedge clk)
        if (samples > 0) sample();

endmodule
