// Self-checking testbench of odila_ctrl around a behavioural OTA, trim DAC, latch and clamp comparator.

`timescale 1ns / 1ps

module odila_ctrl_tb;

    localparam int PERIOD = 1000;            // 1 MHz
    localparam int LATCH_DELAY = 20;         // strobe rise to cmp valid
    localparam int ON_CLOCKS = 3;            // en rise to on: two synchroniser edges and one sequencer edge
    localparam int SETTLE_CLOCKS = 4;
    localparam int SAR_CLOCKS = 5;
    localparam int SOFT_START_CLOCKS = 384;  // longest soft-start
    localparam int LIMIT_LOW_CLOCKS = 8;
    localparam int LIMIT_LAG = 3;            // limit level to the sequencer's sample, in clocks
    localparam int RELEASE_CLOCKS = 32;
    localparam int STEP_CLOCKS = 2;
    localparam int OUTPUT_SETTLE_CLOCKS = 8;
    localparam logic [4:0] MID_CODE = 5'b10000;
    localparam logic [3:0] LAST_STEP = 4'd15;
    localparam int SEQUENCES = 49;
    localparam int MAX_PRINTED = 20;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cal_en = 1'b1;
    logic       cmp = 1'b0;
    logic       limit = 1'b0;
    logic [4:0] trim;
    logic       cal;
    logic       on;
    logic       ss;
    logic       strobe;
    logic       ready;
    logic [3:0] release_step;

    int checks = 0;
    int failures = 0;
    int sequences = 0;

    always #(PERIOD / 2) clk = ~clk;

    odila_ctrl dut (.*);

    // CHECKING
    task automatic check(input logic pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= MAX_PRINTED)
                $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic check_outputs(input logic [4:0] exp_trim, input logic exp_cal, input logic exp_on,
                                 input logic exp_ss, input logic exp_strobe, input logic exp_ready,
                                 input logic [3:0] exp_step, input string where);
        check(trim === exp_trim, $sformatf("%s: trim %b, expected %b", where, trim, exp_trim));
        check(cal === exp_cal, $sformatf("%s: cal %b, expected %b", where, cal, exp_cal));
        check(on === exp_on, $sformatf("%s: on %b, expected %b", where, on, exp_on));
        check(ss === exp_ss, $sformatf("%s: ss %b, expected %b", where, ss, exp_ss));
        check(strobe === exp_strobe, $sformatf("%s: strobe %b, expected %b", where, strobe, exp_strobe));
        check(ready === exp_ready, $sformatf("%s: ready %b, expected %b", where, ready, exp_ready));
        check(release_step === exp_step,
              $sformatf("%s: release_step %0d, expected %0d", where, release_step, exp_step));
    endtask

    task automatic check_reset(input string where);
        check_outputs(MID_CODE, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0, where);
    endtask

    // COMPARATOR MODEL
    // The OTA has an input offset and the trim DAC cancels step_uv per code
    // about mid-code. The half step is the DAC's fixed half-unit, which
    // centres the residual. Values are doubled to keep the half step exact,
    // and an exact tie reads as low.
    int offset_uv = 0;
    int step_uv = 900;

    function automatic logic above_mirror(input logic [4:0] code);
        return 2 * offset_uv - 2 * step_uv * (int'(code) - 16) + step_uv > 0;
    endfunction

    // StrongARM latch with a set-reset output stage: it decides shortly
    // after strobe rises and holds cmp while strobe is low, so a sample taken
    // before the decision still reads the previous answer.
    always @(posedge strobe)
        cmp <= #(LATCH_DELAY) above_mirror(trim);

    // CLAMP COMPARATOR MODEL
    // limit is low until cal falls and high from then for limit_clocks
    // clocks (for ever when negative). A gap holds it low and a blip holds it
    // high for one clock, on top of that. Clock k of the profile starts
    // limit_delay after the k-th rising edge from the fall of cal, so the
    // level is never sampled on the edge that sets it.
    int limit_clocks = 40;
    int gap_at = -1;
    int gap_clocks = 0;
    int blip_at = -1;
    int limit_delay = 300;

    function automatic logic limit_level(input int k);
        if (k < 0)
            return 1'b0;
        if (blip_at >= 0 && k == blip_at)
            return 1'b1;
        if (gap_at >= 0 && k >= gap_at && k < gap_at + gap_clocks)
            return 1'b0;
        return limit_clocks < 0 || k < limit_clocks;
    endfunction

    task automatic set_limit(input int clocks, input int gap_start, input int gap_length, input int blip,
                             input int delay);
        limit_clocks = clocks;
        gap_at = gap_start;
        gap_clocks = gap_length;
        blip_at = blip;
        limit_delay = delay;
    endtask

    // Soft-start clock j samples the level of profile clock j - LIMIT_LAG,
    // through the two synchroniser flops and the sequencer's own edge.
    function automatic int expected_soft_start();
        int low_run = 0;
        for (int j = 1; j < SOFT_START_CLOCKS; j++) begin
            low_run = limit_level(j - LIMIT_LAG) ? 0 : low_run + 1;
            if (low_run == LIMIT_LOW_CLOCKS)
                return j;
        end
        return SOFT_START_CLOCKS;
    endfunction

    // STROBE AND TRIM TIMING
    time trim_changed_at = 0;
    time strobe_rose_at = 0;

    always @(trim)
        trim_changed_at = $time;

    always @(posedge strobe) begin
        strobe_rose_at = $time;
        check($time - trim_changed_at >= PERIOD / 2,
              $sformatf("strobe rose %0t ns after the trim changed", $time - trim_changed_at));
    end

    // The trim may change on the edge that ends the strobe, since the latch
    // has decided by then and its output stage holds the answer.
    always @(negedge strobe)
        if (en) begin
            check($time - strobe_rose_at == PERIOD / 2,
                  $sformatf("strobe high for %0t ns", $time - strobe_rose_at));
            check(trim_changed_at < strobe_rose_at || trim_changed_at == $time,
                  "trim changed while strobe was high");
        end

    // RELEASE STEPS
    // Every step while en is high is one count up, two clocks after the last.
    time  step_changed_at;
    time  first_step_at;
    logic [3:0] last_step;

    always @(release_step)
        if (en) begin
            check(release_step === last_step + 4'd1,
                  $sformatf("release_step went from %0d to %0d", last_step, release_step));
            if (release_step == 4'd1)
                first_step_at = $time;
            else
                check($time - step_changed_at == STEP_CLOCKS * PERIOD,
                      $sformatf("release_step %0d came %0t ns after the last step", release_step,
                                $time - step_changed_at));
            step_changed_at = $time;
            last_step = release_step;
        end

    // PHASE EDGES
    time en_rise, on_rise, cal_fall, ss_rise, ss_fall, ready_rise, first_strobe;
    int  strobe_pulses;

    always @(posedge en) begin
        en_rise = $time;
        strobe_pulses = 0;
        first_strobe = 0;
        first_step_at = 0;
        step_changed_at = 0;
        last_step = 4'd0;
    end

    always @(posedge on) on_rise = $time;
    always @(negedge cal) cal_fall = $time;
    always @(posedge ss) ss_rise = $time;
    always @(negedge ss) ss_fall = $time;
    always @(posedge ready) ready_rise = $time;

    always @(posedge strobe) begin
        if (strobe_pulses == 0)
            first_strobe = $time;
        strobe_pulses++;
    end

    // SEQUENCER CLOCK
    // The gated clock must stay low in run, from the end of the pulse that
    // enters it until en falls, and must run again while en is low and after
    // en rises. Rising edges are counted from each change of en.
    int gated_rises = 0;
    int gated_edges_in_run = 0;

    always @(posedge dut.seq_clk)
        gated_rises++;

    always @(dut.seq_clk)
        if (en && ready && $time > ready_rise + PERIOD / 2)
            gated_edges_in_run++;

    always @(en) begin
        gated_rises = 0;
        gated_edges_in_run = 0;
    end

    task automatic check_phase_lengths(input logic calibrate, input int soft_start_clocks);
        int sar_clocks;

        sar_clocks = calibrate ? SAR_CLOCKS : 0;
        check(on_rise - en_rise == (ON_CLOCKS - 1) * PERIOD + PERIOD / 2 - 100,
              $sformatf("on rose %0t ns after en", on_rise - en_rise));
        check(cal_fall - on_rise == (SETTLE_CLOCKS + sar_clocks) * PERIOD,
              $sformatf("cal fell %0t ns after on rose", cal_fall - on_rise));
        check(strobe_pulses == sar_clocks, $sformatf("%0d strobe pulses", strobe_pulses));
        if (calibrate)
            check(first_strobe - on_rise == SETTLE_CLOCKS * PERIOD + PERIOD / 2,
                  $sformatf("first strobe %0t ns after on rose", first_strobe - on_rise));
        check(ss_rise == on_rise, "ss did not rise with on");
        check(first_step_at - cal_fall == (soft_start_clocks + STEP_CLOCKS) * PERIOD,
              $sformatf("first release step %0t ns after cal fell", first_step_at - cal_fall));
        check(last_step === LAST_STEP, $sformatf("release ended on step %0d", last_step));
        check(ss_fall - step_changed_at == STEP_CLOCKS * PERIOD,
              $sformatf("ss fell %0t ns after the last release step", ss_fall - step_changed_at));
        check(ss_fall - cal_fall == (soft_start_clocks + RELEASE_CLOCKS) * PERIOD,
              $sformatf("soft-start and release lasted %0t ns", ss_fall - cal_fall));
        check(ready_rise - ss_fall == OUTPUT_SETTLE_CLOCKS * PERIOD,
              $sformatf("ready rose %0t ns after ss fell", ready_rise - ss_fall));
    endtask

    // Every edge up to the one that enters run reaches the sequencer, and
    // none after it.
    task automatic check_gated_clock(input int expected_rises, input string where);
        check(gated_rises == expected_rises,
              $sformatf("%s: %0d sequencer clock edges since en rose, expected %0d", where, gated_rises,
                        expected_rises));
        check(gated_edges_in_run == 0,
              $sformatf("%s: %0d sequencer clock edges in run", where, gated_edges_in_run));
    endtask

    // ONE SEQUENCE FROM EN RISING
    // Every output is checked after each clock edge against the phase that
    // the edge count gives, and limit is driven from the profile in between.
    // With drop_clock above zero, en falls in the low half of that clock and
    // the task returns after the reset checks. soft_start_clocks is the
    // window that the case expects, zero to take the one the profile gives.
    task automatic run_sequence(input int offset, input int step, input logic cal_en_start,
                                input int flip_clock, input logic calibrate,
                                input logic [4:0] expected_code, input int drop_clock,
                                input int soft_start_clocks);
        int          search_start;
        int          soft_start;
        int          release_start;
        int          settle_start;
        int          run_start;
        int          step_index;
        logic [4:0]  trial;
        logic [4:0]  decided;
        logic [4:0]  exp_trim;
        logic        exp_cal;
        logic        exp_on;
        logic        exp_ss;
        logic        exp_ready;
        logic [3:0]  exp_step;
        logic        in_search;
        string       where;

        offset_uv = offset;
        step_uv = step;
        cal_en = cal_en_start;
        if (soft_start_clocks == 0)
            soft_start_clocks = expected_soft_start();
        else
            check(soft_start_clocks == expected_soft_start(),
                  $sformatf("case expects %0d soft-start clocks, the limit profile gives %0d",
                            soft_start_clocks, expected_soft_start()));
        search_start = ON_CLOCKS + SETTLE_CLOCKS;
        soft_start = search_start + (calibrate ? SAR_CLOCKS : 0);
        release_start = soft_start + soft_start_clocks;
        settle_start = release_start + RELEASE_CLOCKS;
        run_start = settle_start + OUTPUT_SETTLE_CLOCKS;
        decided = '0;

        @(negedge clk);
        #100 en = 1'b1;

        for (int n = 1; n <= run_start + 3; n++) begin
            @(posedge clk);
            #10;
            where = $sformatf("offset %0d uV, step %0d uV, window %0d, clock %0d", offset, step,
                              soft_start_clocks, n);
            in_search = 1'b0;
            exp_trim = MID_CODE;
            exp_cal = 1'b1;
            exp_on = n >= ON_CLOCKS;
            exp_ss = n >= ON_CLOCKS;
            exp_ready = 1'b0;
            exp_step = 4'd0;

            if (n >= search_start && n < soft_start) begin
                in_search = 1'b1;
                step_index = n - search_start;
                trial = decided | (MID_CODE >> step_index);
                if (above_mirror(trial))
                    decided = trial;
                exp_trim = trial;
            end else if (n >= soft_start) begin
                exp_trim = expected_code;
                exp_cal = 1'b0;
                exp_ss = n < settle_start;
                exp_ready = n >= run_start;
                if (n >= settle_start)
                    exp_step = LAST_STEP;
                else if (n >= release_start)
                    exp_step = 4'((n - release_start) / STEP_CLOCKS);
            end

            check_outputs(exp_trim, exp_cal, exp_on, exp_ss, 1'b0, exp_ready, exp_step,
                          {where, ", high half"});
            if (n > run_start)
                check(dut.seq_clk === 1'b0, $sformatf("%s: sequencer clock %b in run", where, dut.seq_clk));

            if (limit_delay < PERIOD / 2) begin
                #(limit_delay - 10);
                limit = limit_level(n - soft_start);
            end

            @(negedge clk);
            #10;
            check_outputs(exp_trim, exp_cal, exp_on, exp_ss, in_search, exp_ready, exp_step,
                          {where, ", low half"});

            if (limit_delay >= PERIOD / 2) begin
                #(limit_delay - PERIOD / 2 - 10);
                limit = limit_level(n - soft_start);
            end

            if (n == flip_clock)
                cal_en = ~cal_en;

            if (n == drop_clock) begin
                check_gated_clock(n < run_start ? n : run_start, where);
                #100 en = 1'b0;
                limit = 1'b0;
                #1 check_reset({where, ", at once after en fell"});
                repeat (3) begin
                    @(posedge clk);
                    #10 check_reset({where, ", en low"});
                end
                check(gated_rises == 3, $sformatf("%s: %0d sequencer clock edges in 3 clocks with en low",
                                                  where, gated_rises));
                sequences++;
                return;
            end
        end

        if (calibrate)
            check(decided === expected_code, $sformatf("%s: bench search reached %b", where, decided));
        check_phase_lengths(calibrate, soft_start_clocks);
        check_gated_clock(run_start, where);

        en = 1'b0;
        limit = 1'b0;
        #1 check_reset({where, ", at once after en fell"});
        repeat (2) @(posedge clk);
        #10 check(gated_rises == 2, $sformatf("%s: %0d sequencer clock edges in 2 clocks with en low",
                                              where, gated_rises));
        sequences++;
    endtask

    // SEQUENCES
    // Soft-start clock numbers below count from the edge that lowers cal.
    initial begin
        $timeformat(-9, 0, "", 0);
        repeat (3) @(posedge clk);
        #10 check_reset("en low from the start");

        // codes inside the range, on a code and halfway between codes
        set_limit(40, -1, 0, -1, 300);
        run_sequence(0, 900, 1'b1, 0, 1'b1, 5'd16, 0, 50);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 0);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 0);
        run_sequence(450, 900, 1'b1, 0, 1'b1, 5'd16, 0, 0);
        run_sequence(-450, 900, 1'b1, 0, 1'b1, 5'd15, 0, 0);
        run_sequence(4950, 900, 1'b1, 0, 1'b1, 5'd21, 0, 0);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, 0);
        run_sequence(1, 900, 1'b1, 0, 1'b1, 5'd16, 0, 0);
        run_sequence(-1, 900, 1'b1, 0, 1'b1, 5'd16, 0, 0);
        run_sequence(-2100, 700, 1'b1, 0, 1'b1, 5'd13, 0, 0);
        run_sequence(5000, 700, 1'b1, 0, 1'b1, 5'd23, 0, 0);

        // ends of the range
        set_limit(25, -1, 0, -1, 700);
        run_sequence(20000, 900, 1'b1, 0, 1'b1, 5'd31, 0, 35);
        run_sequence(-20000, 900, 1'b1, 0, 1'b1, 5'd0, 0, 0);
        run_sequence(13500, 900, 1'b1, 0, 1'b1, 5'd31, 0, 0);
        run_sequence(-14400, 900, 1'b1, 0, 1'b1, 5'd0, 0, 0);
        run_sequence(13950, 900, 1'b1, 0, 1'b1, 5'd31, 0, 0);
        run_sequence(-13950, 900, 1'b1, 0, 1'b1, 5'd0, 0, 0);
        run_sequence(13049, 900, 1'b1, 0, 1'b1, 5'd30, 0, 0);
        run_sequence(13051, 900, 1'b1, 0, 1'b1, 5'd31, 0, 0);
        run_sequence(-13949, 900, 1'b1, 0, 1'b1, 5'd1, 0, 0);

        // cal_en low skips the search; cal_en is read at the end of settling
        set_limit(60, -1, 0, -1, 300);
        run_sequence(5000, 900, 1'b0, 0, 1'b0, MID_CODE, 0, 70);
        run_sequence(5000, 900, 1'b1, 1, 1'b0, MID_CODE, 0, 70);
        run_sequence(5000, 900, 1'b1, ON_CLOCKS + SETTLE_CLOCKS + 1, 1'b1, 5'd22, 0, 70);

        // limit falls after tens of clocks, in either half of the clock
        set_limit(12, -1, 0, -1, 300);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 22);
        set_limit(97, -1, 0, -1, 700);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 107);

        // low gaps of 7 clocks must not start the release, one of 8 does
        set_limit(60, 20, 7, -1, 300);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 70);
        set_limit(200, 150, 7, -1, 700);
        run_sequence(-2700, 900, 1'b0, 0, 1'b0, MID_CODE, 0, 210);
        set_limit(60, 20, 8, -1, 300);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 30);

        // a high sample restarts the count
        set_limit(0, -1, 0, 3, 300);
        run_sequence(450, 900, 1'b1, 0, 1'b1, 5'd16, 0, 14);
        set_limit(30, -1, 0, 37, 700);
        run_sequence(450, 900, 1'b1, 0, 1'b1, 5'd16, 0, 48);

        // limit low from the start of soft-start
        set_limit(0, -1, 0, -1, 300);
        run_sequence(0, 900, 1'b1, 0, 1'b1, 5'd16, 0, LIMIT_LOW_CLOCKS);
        run_sequence(0, 900, 1'b0, 0, 1'b0, MID_CODE, 0, LIMIT_LOW_CLOCKS);

        // limit never falls, or falls in the last clocks of the window
        set_limit(-1, -1, 0, -1, 300);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, SOFT_START_CLOCKS);
        set_limit(373, -1, 0, -1, 700);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, SOFT_START_CLOCKS - 1);
        set_limit(374, -1, 0, -1, 300);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, SOFT_START_CLOCKS);
        set_limit(378, -1, 0, -1, 300);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, SOFT_START_CLOCKS);
        set_limit(-1, 100, 7, -1, 700);
        run_sequence(0, 900, 1'b0, 0, 1'b0, MID_CODE, 0, SOFT_START_CLOCKS);

        // en dropped before on, in the search, soft-start, release, settling and run
        set_limit(40, -1, 0, -1, 300);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 1, 50);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, ON_CLOCKS + SETTLE_CLOCKS + 2, 50);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, 50);
        run_sequence(13049, 900, 1'b1, 0, 1'b1, 5'd30, 30, 50);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 50);
        run_sequence(13049, 900, 1'b1, 0, 1'b1, 5'd30, ON_CLOCKS + SETTLE_CLOCKS + SAR_CLOCKS + 50 + 21, 50);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 50);
        run_sequence(13049, 900, 1'b1, 0, 1'b1, 5'd30,
                     ON_CLOCKS + SETTLE_CLOCKS + SAR_CLOCKS + 50 + RELEASE_CLOCKS + 3, 50);
        run_sequence(-20000, 900, 1'b1, 0, 1'b1, 5'd0, 0, 50);
        set_limit(-1, -1, 0, -1, 300);
        run_sequence(0, 900, 1'b0, 0, 1'b0, MID_CODE, ON_CLOCKS + SETTLE_CLOCKS + 200, 0);
        run_sequence(0, 900, 1'b0, 0, 1'b0, MID_CODE,
                     ON_CLOCKS + SETTLE_CLOCKS + SOFT_START_CLOCKS + RELEASE_CLOCKS + OUTPUT_SETTLE_CLOCKS + 1, 0);
        run_sequence(-20000, 900, 1'b1, 0, 1'b1, 5'd0, 0, 0);

        check(sequences == SEQUENCES, $sformatf("%0d sequences ran", sequences));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence ends the run without figures.
    initial begin
        #((SEQUENCES + 1) * (ON_CLOCKS + SETTLE_CLOCKS + SAR_CLOCKS + SOFT_START_CLOCKS + RELEASE_CLOCKS
                             + OUTPUT_SETTLE_CLOCKS + 10) * PERIOD);
        $fatal(1, "bench did not finish");
    end

endmodule
