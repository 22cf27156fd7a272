// ----------------------------------------------------------------------------
// tb_counter.sv  self-checking testbench of the burst-gating counter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_counter;

    logic       clk = 1'b0, rst_n, burst = 1'b0;
    logic [7:0] period = 8'd40, lead = 8'd22, listen = 8'd8, reset_length = 8'd6;
    logic [3:0] miss_limit = 4'd4;
    logic       en, rst, out, rx_bit, rx_valid, locked;

    always #2.5 clk = ~clk;

    burst_gate dut (
        .clk, .rst_n, .period, .lead, .listen, .reset_length, .miss_limit,
        .macro_out(out), .macro_en(en), .macro_rst(rst), .rx_bit, .rx_valid, .locked
    );

    macro_model macro (.en, .rst, .burst, .out);

    integer failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("%t: FAIL %s", $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Transmitter
    // ------------------------------------------------------------------------
    localparam int SLOTS = 256;

    real    slot_start [SLOTS];
    real    slot_shift [SLOTS];
    logic   slot_bit   [SLOTS];
    integer slot_seen  [SLOTS];
    integer slots      = 0;
    integer last_slot  = -1;
    real    bit_ns     = 200.0;
    logic   in_frame   = 1'b0;
    integer data_seed  = 5;

    // Sends a preamble one, the longest empty run that keeps the lock, random
    // bits and a closing one, then waits for the search to restart. The slot
    // table runs two slots past the expected fall-back.
    task automatic frame(input integer count, input real start);
        integer i, run;
        for (i = 0; i < SLOTS; i++) slot_seen[i] = 0;
        run = 0;
        for (i = 0; i < count; i++) begin
            if (i == 0 || i == count - 1)   slot_bit[i] = 1'b1;
            else if (i < miss_limit)        slot_bit[i] = 1'b0;
            else if (run == miss_limit - 1) slot_bit[i] = 1'b1;
            else                            slot_bit[i] = $dist_uniform(data_seed, 0, 1);
            run = slot_bit[i] ? 0 : run + 1;
        end
        slots = count + miss_limit + 2;
        for (i = count; i < slots; i++) begin
            slot_bit[i]   = 1'b0;
            slot_shift[i] = slot_shift[count - 1];
        end
        for (i = 0; i < slots; i++) slot_start[i] = start + i * bit_ns + slot_shift[i];
        last_slot = -1;
        in_frame  = 1'b1;

        for (i = 0; i < count; i++) begin
            #(slot_start[i] - $realtime);
            if (i == 0) fork
                #(bit_ns / 2) if (locked !== 1'b1) fail("no lock within half a bit of the preamble");
            join_none
            if (slot_bit[i]) begin
                burst = 1'b1;
                #5 burst = 1'b0;
            end
        end

        #(slot_start[slots - 1] + bit_ns - $realtime);
        for (i = 0; i < count + miss_limit; i++)
            if (slot_seen[i] != 1) fail($sformatf("slot %0d had no strobe", i));
        if (locked !== 1'b0 || en !== 1'b1 || rst !== 1'b0)
            fail("no search after the empty windows");
        in_frame = 1'b0;
        for (i = 0; i < SLOTS; i++) slot_shift[i] = 0.0;
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    integer stray    = 0;
    logic   held_bit = 1'b0;
    real    en_rise  = 0.0;
    logic   en_gated = 1'b0;

    // A strobe comes listen cycles plus 20 to 50 ns after the start of its
    // slot, so it belongs to the last slot that starts before the middle of
    // that span plus half a bit.
    always @(posedge clk) begin
        integer s;
        if (rx_valid === 1'b1) begin
            s = -1;
            for (int i = 0; i < slots; i++)
                if (slot_start[i] <= $realtime - 5.0 * listen - 35.0 + bit_ns / 2) s = i;
            if (!in_frame || s < 0) stray++;
            else if (s >= slots - 2) fail($sformatf("strobe in slot %0d, after the fall-back", s));
            else begin
                if (s != last_slot + 1) fail($sformatf("strobe in slot %0d after slot %0d", s, last_slot));
                if (rx_bit !== slot_bit[s]) fail($sformatf("slot %0d read %b", s, rx_bit));
                slot_seen[s]++;
                last_slot = s;
            end
        end else if (rx_bit !== held_bit)
            fail("bit changed between strobes");
        held_bit = rx_bit;
    end

    // RST length, and EN on-time while tracking
    always @(posedge en) begin
        en_rise  = $realtime;
        en_gated = locked;
    end

    always @(negedge locked) en_gated = 1'b0;

    always @(negedge rst) begin
        real high;
        high = $realtime - en_rise;
        if (en === 1'b1 && (high < 5.0 * reset_length - 0.1 || high > 5.0 * reset_length + 0.1))
            fail($sformatf("RST high for %0.1f ns", high));
    end

    always @(negedge en)
        if (rst_n === 1'b1 && en_gated && $realtime - en_rise > 5.0 * (lead + 2 * listen) + 0.1)
            fail($sformatf("EN high for %0.1f ns while tracking", $realtime - en_rise));

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        #1;
        if ({en, rst, rx_bit, rx_valid, locked} !== 5'b01000) fail("outputs in reset");
        #20 @(negedge clk) rst_n = 1'b1;

        // search
        #2000;
        if (en !== 1'b1 || rst !== 1'b0 || locked !== 1'b0 || stray != 0) fail("search");

        // acquisition and tracking over the whole detection delay range, then
        // with every delay at one end of it
        frame(64, $realtime + 37.3);
        macro.extremes = 1'b1;
        frame(64, $realtime + 121.7);
        macro.extremes = 1'b0;

        // 0.5% slow bits with steps of +15 and -15 ns
        bit_ns = 201.0;
        macro.detect_min = 10.0;
        macro.detect_max = 20.0;
        for (int i = 20; i < SLOTS; i++) slot_shift[i] = i < 40 ? 15.0 : 0.0;
        frame(64, $realtime + 81.9);

        // false alarms in search, then a frame
        bit_ns = 200.0;
        macro.detect_min = 5.0;
        macro.detect_max = 30.0;
        macro.false_rate = 2.0;
        #20000 macro.false_rate = 0.0;
        #(bit_ns * (miss_limit + 2));
        if (macro.false_alarms == 0 || stray == 0) fail("no false alarm in search");
        if (locked !== 1'b0) fail("still locked after false alarms");
        frame(32, $realtime + 13.1);

        // other settings after a reset
        rst_n = 1'b0;
        {period, lead, listen, reset_length, miss_limit} = {8'd50, 8'd24, 8'd10, 8'd8, 4'd2};
        #20 @(negedge clk) rst_n = 1'b1;
        bit_ns = 250.0;
        #1000 frame(32, $realtime + 55.5);

        if (macro.violations != 0) fail($sformatf("%0d EN and RST violations", macro.violations));
        $display("false alarms %0d, strobes outside frames %0d, unready bursts %0d",
                 macro.false_alarms, stray, macro.unready);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
