// Calibration search testbench

module cal_fsm_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int CODE_COUNT   = 16;
    localparam int RESET_CODE   = 8;
    localparam int DONE_CYCLES  = 55;
    localparam int TRACK_CYCLES = 4;
    localparam int DONE_LIMIT   = 200;
    localparam int HOLD_CYCLES  = 20;
    localparam int LG_CYCLES    = 3;

    // Tank and detector
    localparam real TOP_MV       = 1050.0;
    localparam real MV_PER_DB    = 40.0;
    localparam real TANK_Q       = 4.0;
    localparam real CODE_STEP    = 0.025;

    // Comparator threshold h
    localparam real THRESHOLD_MV = 10.0;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       ready = 1'b0;
    logic       better = 1'b0;
    logic       lg = 1'b0;
    logic [3:0] code;
    logic       det_en;
    logic       strobe;
    logic       upd;
    logic       done;
    logic       lg_core;

    cal_fsm dut (.*);

    always #10 clk = ~clk;

    int    failures = 0;
    string case_name = "";

    real level_mv [CODE_COUNT];
    real offset_mv = 0.0;
    real hold_mv = 0.0;

    function automatic real detector_mv();
        return det_en ? level_mv[code] : 0.0;
    endfunction

    // Comparator and hold
    // The latch decides on the rising strobe and keeps its output until the
    // next strobe, as the StrongARM with its SR latch does.
    always @(posedge strobe)
        better <= detector_mv() > hold_mv + THRESHOLD_MV + offset_mv;

    always @(upd or code or det_en)
        if (upd)
            hold_mv = detector_mv();

    function automatic void check(bit condition, string what);
        if (!condition) begin
            failures++;
            $display("  FAIL %s: %s", case_name, what);
        end
    endfunction

    // Detector curves
    function automatic real resonance_mv(real peak, int k);
        real x;
        x = 2.0 * TANK_Q * CODE_STEP * (real'(k) - peak);
        return TOP_MV - MV_PER_DB * 10.0 * $log10(1.0 + x * x);
    endfunction

    function automatic void set_resonance(real peak);
        for (int k = 0; k < CODE_COUNT; k++)
            level_mv[k] = resonance_mv(peak, k);
    endfunction

    function automatic void set_flat_top(int first, int last);
        for (int k = 0; k < CODE_COUNT; k++) begin
            if (k < first)
                level_mv[k] = resonance_mv(real'(first), k);
            else if (k > last)
                level_mv[k] = resonance_mv(real'(last), k);
            else
                level_mv[k] = TOP_MV;
        end
    endfunction

    function automatic void set_falling_tail(int peak, real tail_mv);
        for (int k = 0; k < CODE_COUNT; k++) begin
            if (k <= peak)
                level_mv[k] = resonance_mv(real'(peak), k);
            else
                level_mv[k] = TOP_MV - tail_mv * real'(k - peak);
        end
    endfunction

    // Expected pick
    function automatic int model_pick();
        int  best;
        real hold;
        best = 0;
        hold = level_mv[0];
        for (int k = 1; k < CODE_COUNT; k++) begin
            if (level_mv[k] > hold + THRESHOLD_MV + offset_mv) begin
                best = k;
                hold = level_mv[k];
            end
        end
        return best;
    endfunction

    function automatic real peak_mv();
        real top;
        top = level_mv[0];
        for (int k = 1; k < CODE_COUNT; k++)
            if (level_mv[k] > top)
                top = level_mv[k];
        return top;
    endfunction

    function automatic void check_reset_outputs(string when);
        check(code == 4'(RESET_CODE), $sformatf("code %0d %s, expected %0d", code, when, RESET_CODE));
        check(!done, $sformatf("done high %s", when));
        check(!det_en, $sformatf("det_en high %s", when));
        check(!strobe, $sformatf("strobe high %s", when));
        check(!upd, $sformatf("upd high %s", when));
        check(!lg_core, $sformatf("lg_core high %s", when));
    endfunction

    task automatic idle_cycles(int count, string when);
        repeat (count) begin
            @(negedge clk);
            check_reset_outputs(when);
        end
    endtask

    task automatic begin_case(string name);
        case_name = name;
        en = 1'b0;
        ready = 1'b0;
        lg = 1'b0;
        offset_mv = 0.0;
        repeat (4) @(negedge clk);
    endtask

    // Search checks
    // Call this on the falling clock edge where en and ready are both first
    // high. Every sample is taken on a falling edge, half a cycle away from
    // the edges where the logic moves.
    task automatic follow_search(int stop_after = 0);
        int  cycle;
        int  done_cycle;
        int  track_cycles;
        int  next_code;
        int  expected_pick;
        int  strobes [CODE_COUNT];
        int  codes_seen [$];
        int  expected_codes [$];
        real loss_mv;
        real allowed_mv;
        logic [3:0] chosen;
        logic [3:0] last_code;
        logic last_strobe;
        logic last_better;
        logic last_det_en;
        bit  sweeping;

        expected_pick = model_pick();
        done_cycle = 0;
        track_cycles = 0;
        next_code = 0;
        sweeping = 1'b0;
        foreach (strobes[k])
            strobes[k] = 0;
        last_code = code;
        last_strobe = strobe;
        last_better = better;
        last_det_en = det_en;
        codes_seen.push_back(int'(code));

        for (cycle = 1; cycle <= DONE_LIMIT; cycle++) begin
            @(negedge clk);
            if (stop_after != 0 && cycle == stop_after)
                return;

            if (code != last_code)
                codes_seen.push_back(int'(code));

            // The search runs at full gain whatever LG does
            check(!lg_core, $sformatf("lg_core high in the search at code %0d with lg %0b", code, lg));

            // Strobe and hold update
            if (strobe && !last_strobe) begin
                check(int'(code) == next_code,
                      $sformatf("strobe at code %0d, expected code %0d", code, next_code));
                check(det_en, $sformatf("det_en low at the strobe of code %0d", code));
                strobes[code]++;
                next_code++;
            end
            check(!(strobe && last_strobe), $sformatf("strobe high for two cycles at code %0d", code));

            // The hold may track the detector at the reset code while the
            // stack settles, but once the sweep has started it moves only
            // after a strobe that found a better level, or at code 0.
            if (code == 4'd0)
                sweeping = 1'b1;
            if (last_strobe) begin
                check(upd == (last_better || last_code == 4'd0),
                      $sformatf("upd %0b after code %0d with better %0b", upd, last_code, last_better));
                check(code == last_code, $sformatf("code moved from %0d during upd", last_code));
            end else if (sweeping) begin
                check(!upd, $sformatf("upd high without a strobe at code %0d", code));
            end else begin
                check(!upd || (det_en && code == 4'(RESET_CODE)),
                      $sformatf("upd high before the sweep at code %0d with det_en %0b", code, det_en));
                if (upd)
                    track_cycles++;
            end

            // Done
            if (done) begin
                done_cycle = cycle;
                check(cycle == DONE_CYCLES,
                      $sformatf("done after %0d cycles, expected %0d", cycle, DONE_CYCLES));
                check(last_det_en && !det_en, "det_en does not fall with done");
                break;
            end

            last_code = code;
            last_strobe = strobe;
            last_better = better;
            last_det_en = det_en;
        end

        if (done_cycle == 0) begin
            check(1'b0, $sformatf("done still low after %0d cycles", DONE_LIMIT));
            return;
        end

        // Hold tracking before the sweep
        check(track_cycles == TRACK_CYCLES,
              $sformatf("hold tracked the detector for %0d cycles, expected %0d", track_cycles, TRACK_CYCLES));

        // Chosen code
        chosen = code;
        check(int'(code) == expected_pick,
              $sformatf("picked code %0d, the model picks %0d", code, expected_pick));
        loss_mv = peak_mv() - level_mv[code];
        allowed_mv = THRESHOLD_MV + (offset_mv > 0.0 ? offset_mv : 0.0);
        check(loss_mv <= allowed_mv,
              $sformatf("code %0d is %.2f mV below the peak, more than %.2f mV", code, loss_mv, allowed_mv));

        // Sweep order
        for (int k = 0; k < CODE_COUNT; k++)
            check(strobes[k] == 1, $sformatf("code %0d strobed %0d times", k, strobes[k]));
        expected_codes.push_back(RESET_CODE);
        for (int k = 0; k < CODE_COUNT; k++)
            expected_codes.push_back(k);
        if (expected_pick != CODE_COUNT - 1)
            expected_codes.push_back(expected_pick);
        check(codes_seen == expected_codes, $sformatf("code sequence %p, expected %p", codes_seen, expected_codes));

        // Result held
        // LG is steady here, so lg_core takes it on the first edge after done.
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            check(done && code == chosen && !det_en && !strobe && !upd,
                  "outputs moved after done");
            check(lg_core == lg, $sformatf("lg_core %0b after done with lg %0b", lg_core, lg));
        end

        $display("%-20s picked %0d, model %0d, %.2f mV below the peak, done after %0d cycles, failures %0d",
                 case_name, code, expected_pick, loss_mv, done_cycle, failures);
    endtask

    task automatic start_search();
        en = 1'b1;
        ready = 1'b1;
        follow_search();
    endtask

    // Gain select after done
    // Call this on a falling edge after done. lg_core must keep its level for
    // LG_CYCLES - 1 falling edges and take the new one on the next, while the
    // code and done hold. A non-zero width returns LG after that many cycles,
    // and lg_core must then give a pulse of the same width.
    task automatic step_lg(logic level, int pulse_cycles = 0);
        logic [3:0] held;
        logic       previous;
        held = code;
        previous = lg_core;
        lg = level;
        for (int cycle = 1; cycle <= LG_CYCLES + 4; cycle++) begin
            @(negedge clk);
            if (pulse_cycles != 0 && cycle == pulse_cycles)
                lg = previous;
            if (cycle < LG_CYCLES)
                check(lg_core == previous, $sformatf("lg_core %0b %0d cycles after lg went %0b", lg_core, cycle, level));
            else if (pulse_cycles == 0 || cycle < LG_CYCLES + pulse_cycles)
                check(lg_core == level, $sformatf("lg_core %0b %0d cycles after lg went %0b", lg_core, cycle, level));
            else
                check(lg_core == previous, $sformatf("lg_core %0b %0d cycles after a pulse of lg", lg_core, cycle));
            check(done && code == held && !det_en && !strobe && !upd,
                  $sformatf("outputs moved %0d cycles after lg went %0b", cycle, level));
        end
    endtask

    initial begin
        $display("cal_fsm testbench: threshold %.1f mV, done expected after %0d cycles", THRESHOLD_MV, DONE_CYCLES);

        // Peaks
        // The hold starts far above every level, so only the rule for code 0
        // can give the first update.
        begin_case("peak_at_0");
        set_resonance(0.0);
        hold_mv = 1500.0;
        start_search();

        begin_case("peak_at_7");
        set_resonance(7.0);
        hold_mv = 0.0;
        start_search();

        begin_case("peak_at_15");
        set_resonance(15.0);
        start_search();

        begin_case("peak_between_codes");
        set_resonance(10.4);
        start_search();

        begin_case("flat_top");
        set_flat_top(6, 9);
        start_search();

        // Comparator offsets
        begin_case("offset_against");
        set_resonance(7.0);
        offset_mv = 3.0;
        start_search();

        begin_case("falling_tail_2mv");
        set_falling_tail(4, 2.0);
        offset_mv = -THRESHOLD_MV + 1.0;
        start_search();

        begin_case("falling_tail_half_mv");
        set_falling_tail(4, 0.5);
        offset_mv = -THRESHOLD_MV + 1.0;
        start_search();

        // Ready never rises
        begin_case("ready_never");
        set_resonance(7.0);
        en = 1'b1;
        idle_cycles(200, "with ready low");
        $display("%-20s idle for 200 cycles, failures %0d", case_name, failures);

        // Ready after en
        begin_case("ready_after_en");
        set_resonance(11.0);
        en = 1'b1;
        idle_cycles(30, "before ready");
        ready = 1'b1;
        follow_search();

        // En falls in the sweep
        begin_case("en_drop");
        set_resonance(5.0);
        en = 1'b1;
        ready = 1'b1;
        follow_search(40);
        en = 1'b0;
        #1;
        check_reset_outputs("just after en fell");
        idle_cycles(10, "with en low");
        en = 1'b1;
        follow_search();

        // Ready falls in the sweep
        begin_case("ready_drop");
        set_resonance(9.0);
        en = 1'b1;
        ready = 1'b1;
        follow_search(30);
        ready = 1'b0;
        #1;
        check_reset_outputs("just after ready fell");
        idle_cycles(10, "with ready low");
        ready = 1'b1;
        follow_search();

        // Gain select in the search
        begin_case("lg_high_in_search");
        set_resonance(7.0);
        lg = 1'b1;
        start_search();

        begin_case("lg_rises_in_search");
        set_resonance(12.0);
        fork
            start_search();
            begin
                repeat (20) @(negedge clk);
                lg = 1'b1;
            end
        join

        // Gain select after done
        begin_case("lg_toggled_after_done");
        set_resonance(3.0);
        start_search();
        step_lg(1'b1);
        step_lg(1'b0);
        step_lg(1'b1);
        step_lg(1'b0);
        step_lg(1'b1, 1);
        $display("%-20s lg stepped and pulsed after done, failures %0d", case_name, failures);

        // Gain select with en
        begin_case("lg_en_drop");
        set_resonance(6.0);
        lg = 1'b1;
        start_search();
        en = 1'b0;
        #1;
        check_reset_outputs("just after en fell with lg high");
        idle_cycles(10, "with en low and lg high");
        en = 1'b1;
        follow_search(40);
        en = 1'b0;
        #1;
        check_reset_outputs("just after en fell in the search with lg high");
        idle_cycles(10, "with en low and lg high");
        en = 1'b1;
        follow_search();

        begin_case("lg_with_en");
        set_resonance(10.0);
        lg = 1'b1;
        start_search();
        en = 1'b0;
        lg = 1'b0;
        #1;
        check_reset_outputs("just after en and lg fell");
        idle_cycles(10, "with en and lg low");
        en = 1'b1;
        lg = 1'b1;
        follow_search();
        step_lg(1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
