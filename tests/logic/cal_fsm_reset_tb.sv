// Calibration logic reset test

module cal_fsm_reset_tb;

    localparam int RESET_CYCLES   = 8;
    localparam int RELEASE_CYCLES = 90;

    // Two copies of the logic see the same clock, ready, better and lg. One has
    // en unknown at time 0 and then low, the other has en low from time 0,
    // which gives no falling edge on the asynchronous reset and leaves the
    // reset to the first clock edges.
    logic       clk;
    logic       en_unknown;
    logic       en_low = 1'b0;
    logic       ready;
    logic       better;
    logic       lg;
    logic [3:0] code_unknown;
    logic [3:0] code_low;
    logic [4:0] outputs_unknown;
    logic [4:0] outputs_low;

    cal_fsm start_unknown (
        .clk     (clk),
        .en      (en_unknown),
        .ready   (ready),
        .better  (better),
        .lg      (lg),
        .code    (code_unknown),
        .det_en  (outputs_unknown[0]),
        .strobe  (outputs_unknown[1]),
        .upd     (outputs_unknown[2]),
        .done    (outputs_unknown[3]),
        .lg_core (outputs_unknown[4])
    );

    cal_fsm start_low (
        .clk     (clk),
        .en      (en_low),
        .ready   (ready),
        .better  (better),
        .lg      (lg),
        .code    (code_low),
        .det_en  (outputs_low[0]),
        .strobe  (outputs_low[1]),
        .upd     (outputs_low[2]),
        .done    (outputs_low[3]),
        .lg_core (outputs_low[4])
    );

    // Clock unknown for the first 10 time units
    initial begin
        #10 clk = 1'b0;
        forever #10 clk = ~clk;
    end

    int unknown_outputs = 0;
    int samples = 0;

    function automatic int unknown_bits(input logic [8:0] value);
        int count;
        count = 0;
        for (int i = 0; i < 9; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic sample_cycles(input int count, input string phase);
        int found;
        found = 0;
        repeat (count) begin
            @(negedge clk);
            found += unknown_bits({outputs_unknown, code_unknown});
            found += unknown_bits({outputs_low, code_low});
            samples++;
        end
        unknown_outputs += found;
        $display("%-24s %3d cycles, %0d unknown output bits, code %0d and %0d, done %b and %b, lg_core %b and %b",
                 phase, count, found, code_unknown, code_low, outputs_unknown[3], outputs_low[3],
                 outputs_unknown[4], outputs_low[4]);
    endtask

    logic [7:0] pattern = 8'hb5;

    initial begin
        $display("cal_fsm reset test: en unknown then low, and en low from time 0");

        // Hold in reset
        // ready, better and lg stay unknown, as they may be while the bias
        // starts up and before the receiver drives its gain select.
        #5 en_unknown = 1'b0;
        repeat (2) @(posedge clk);
        sample_cycles(RESET_CYCLES, "in reset");

        // Release and search
        // better and lg follow a fixed pseudo-random pattern, so both copies
        // take decisions of either sense and pass lg both ways after done.
        @(negedge clk);
        en_unknown = 1'b1;
        en_low = 1'b1;
        ready = 1'b1;
        better = 1'b0;
        lg = 1'b0;
        fork
            repeat (RELEASE_CYCLES + 1) begin
                @(negedge clk);
                pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
                better = pattern[0];
                lg = pattern[3];
            end
            sample_cycles(RELEASE_CYCLES, "after release");
        join

        // Reset again
        en_unknown = 1'b0;
        en_low = 1'b0;
        ready = 1'bx;
        better = 1'bx;
        lg = 1'bx;
        sample_cycles(RESET_CYCLES, "in reset again");

        $display("%0d samples of 18 output bits", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
