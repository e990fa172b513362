// Sequencer reset test

`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam int RESET_CYCLES = 5;
    localparam int CYCLES       = 900;
    localparam int WAKE_HOLD    = 300;

    logic clk = 1'bx, rst_n = 1'bx, pd = 1'bx;
    logic en, hold, fast, boost, ready;
    int   samples = 0, unknown = 0, seed = 5, hold_left = 0;
    logic [5:0] seen = '0;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .pd(pd),
        .en(en), .hold(hold), .fast(fast), .boost(boost), .ready(ready)
    );

    // Count unknown outputs
    // Each bit is compared with 0 and 1 in turn, because Icarus 13 gives $isunknown of a
    // concatenation as 1 even when every bit is known.
    function automatic bit is_unknown(logic [4:0] levels);
        for (int index = 0; index < 5; index++)
            if (levels[index] !== 1'b0 && levels[index] !== 1'b1) return 1'b1;
        return 1'b0;
    endfunction

    task automatic sample(string where);
        samples++;
        if (is_unknown({en, hold, fast, boost, ready})) begin
            unknown++;
            if (unknown <= 10)
                $display("unknown output at %0t (%0s): en %b hold %b fast %b boost %b ready %b",
                         $realtime, where, en, hold, fast, boost, ready);
        end
    endtask

    // Note which phase the outputs show
    task automatic note_phase();
        case ({en, hold, fast, boost, ready})
            5'b01000: seen[0] = 1'b1;
            5'b11100: seen[1] = 1'b1;
            5'b11000: seen[2] = 1'b1;
            5'b10010: seen[3] = 1'b1;
            5'b10000: seen[4] = 1'b1;
            5'b10001: seen[5] = 1'b1;
            default:  ;
        endcase
    endtask

    // Start the clock from unknown
    initial begin
        #40;
        forever begin
            clk = 1'b0;
            #50 clk = 1'b1;
            #50;
        end
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Reset with every input still unknown, and keep pd unknown through the reset
        #20 rst_n = 1'b0;
        #1 sample("reset asserted, clock unknown");
        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #1 sample("reset with pd unknown");
        end
        $display("reset: %0d cycles with pd unknown, %0d unknown samples", RESET_CYCLES, unknown);

        // Release with pd low, then wake up and move pd
        #20 pd = 1'b0;
        @(posedge clk);
        #20 rst_n = 1'b1;
        repeat (CYCLES) begin
            @(posedge clk);
            #1 sample("after reset");
            note_phase();
            if (samples > RESET_CYCLES + 1 + WAKE_HOLD) begin
                #(10 + $unsigned($random(seed)) % 60);
                if (hold_left == 0) begin
                    pd = ~pd;
                    hold_left = $unsigned($random(seed)) % 40;
                end else hold_left--;
            end
        end
        $display("after reset: %0d cycles, phases seen %b (READY down to SLEEP)", CYCLES, seen);

        if (samples != 1 + RESET_CYCLES + CYCLES) begin
            $display("sequencer_reset_tb: %0d samples taken, expected %0d, no figure", samples,
                     1 + RESET_CYCLES + CYCLES);
            $fatal(1);
        end
        if (seen != 6'b111111) $display("note: not every phase was shown after reset");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
