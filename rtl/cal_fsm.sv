// Tank code calibration

module cal_fsm (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       better,
    input  logic       lg,
    output logic [3:0] code,
    output logic       det_en,
    output logic       strobe,
    output logic       upd,
    output logic       done,
    output logic       lg_core
);

    localparam logic [3:0] RESET_CODE = 4'd8;
    localparam logic [3:0] LAST_CODE  = 4'd15;
    localparam logic [3:0] LAST_COUNT = 4'd3;

    // States
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] APPLY  = 3'd2;
    localparam logic [2:0] STROBE = 3'd3;
    localparam logic [2:0] DECIDE = 3'd4;
    localparam logic [2:0] FINISH = 3'd5;

    logic enable_ready;
    logic sync_first;
    logic sync_second;
    logic reset_release;
    logic [2:0] state;
    logic [3:0] settle_count;
    logic [3:0] best;
    logic lg_first;
    logic lg_second;

    // Synchronise reset release
    assign enable_ready  = en & ready;
    assign reset_release = sync_second;

    always_ff @(posedge clk or negedge enable_ready) begin
        if (!enable_ready) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // Run the search
    // The code register holds the code under test during the sweep. Note that
    // better is used without a synchroniser because the comparator latch
    // resolves one clock period before it is sampled.
    always_ff @(posedge clk or negedge reset_release) begin
        if (!reset_release) begin
            state        <= IDLE;
            settle_count <= 4'd0;
            best         <= RESET_CODE;
            code         <= RESET_CODE;
            det_en       <= 1'b0;
            strobe       <= 1'b0;
            upd          <= 1'b0;
            done         <= 1'b0;
        end else begin
            case (state)
                // Track the detector on the hold while vb1 settles, so that
                // the first update starts from a nearby level.
                IDLE: begin
                    det_en       <= 1'b1;
                    upd          <= 1'b1;
                    settle_count <= 4'd0;
                    state        <= SETTLE;
                end

                // Wait 4 cycles for the hold
                SETTLE: begin
                    if (settle_count == LAST_COUNT) begin
                        code  <= 4'd0;
                        upd   <= 1'b0;
                        state <= APPLY;
                    end else begin
                        settle_count <= settle_count + 4'd1;
                    end
                end

                APPLY: begin
                    strobe <= 1'b1;
                    state  <= STROBE;
                end

                // Accept code 0 always so that the hold capacitor starts
                // from a real detector level.
                STROBE: begin
                    strobe <= 1'b0;
                    if (better || code == 4'd0) begin
                        best <= code;
                        upd  <= 1'b1;
                    end
                    state <= DECIDE;
                end

                DECIDE: begin
                    upd <= 1'b0;
                    if (code == LAST_CODE) begin
                        code   <= best;
                        done   <= 1'b1;
                        det_en <= 1'b0;
                        state  <= FINISH;
                    end else begin
                        code  <= code + 4'd1;
                        state <= APPLY;
                    end
                end

                // Hold the best code until reset
                FINISH: begin
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

    // Pass the gain select after the search
    // lg comes from the receiver's clock domain. It is synchronised in two
    // stages and held off until done, so the search always runs at full gain.
    always_ff @(posedge clk or negedge reset_release) begin
        if (!reset_release) begin
            lg_first  <= 1'b0;
            lg_second <= 1'b0;
            lg_core   <= 1'b0;
        end else begin
            lg_first  <= lg;
            lg_second <= lg_first;
            lg_core   <= lg_second & done;
        end
    end

endmodule
