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
    localparam int LEVEL_UP_CLOCKS = 4;      // ss rise to lvl fall
    localparam int VSEL_LAG = 3;             // vsel set in a low half to the sequencer edge that sees it
    localparam int TOGGLE_STEP = 20;         // between changes of vsel within one low half
    localparam logic [4:0] MID_CODE = 5'b10000;
    localparam logic [3:0] LAST_STEP = 4'd15;
    localparam int MAX_CLOCKS = 2000;        // longest sequence
    localparam int SEQUENCES = 108;
    localparam int MAX_PRINTED = 20;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cal_en = 1'b1;
    logic       vsel = 1'b0;
    logic       cmp = 1'b0;
    logic       limit = 1'b0;
    logic [4:0] trim;
    logic       cal;
    logic       on;
    logic       ss;
    logic       strobe;
    logic       ready;
    logic [3:0] release_step;
    logic       lvl;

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
                                 input logic [3:0] exp_step, input logic exp_lvl, input string where);
        check(trim === exp_trim, $sformatf("%s: trim %b, expected %b", where, trim, exp_trim));
        check(cal === exp_cal, $sformatf("%s: cal %b, expected %b", where, cal, exp_cal));
        check(on === exp_on, $sformatf("%s: on %b, expected %b", where, on, exp_on));
        check(ss === exp_ss, $sformatf("%s: ss %b, expected %b", where, ss, exp_ss));
        check(strobe === exp_strobe, $sformatf("%s: strobe %b, expected %b", where, strobe, exp_strobe));
        check(ready === exp_ready, $sformatf("%s: ready %b, expected %b", where, ready, exp_ready));
        check(release_step === exp_step,
              $sformatf("%s: release_step %0d, expected %0d", where, release_step, exp_step));
        check(lvl === exp_lvl, $sformatf("%s: lvl %b, expected %b", where, lvl, exp_lvl));
    endtask

    task automatic check_reset(input string where);
        check_outputs(MID_CODE, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0, 1'b0, where);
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
    // limit is low until the soft-start begins (cal falls, or lvl at the end
    // of a level-up) and high from then for clocks clocks (for ever when
    // negative). A gap holds it low and a blip holds it high for one clock,
    // on top of that. Clock k of the profile starts delay after the k-th
    // rising edge from the start of the soft-start, so the level is never
    // sampled on the edge that sets it. A level-up takes its own profile.
    typedef struct packed {
        int clocks;
        int gap_at;
        int gap_clocks;
        int blip_at;
        int delay;
    } profile_t;

    profile_t start_profile = '{40, -1, 0, -1, 300};
    profile_t level_profile = '{40, -1, 0, -1, 300};
    profile_t profile;

    function automatic logic limit_level(input int k);
        if (k < 0)
            return 1'b0;
        if (profile.blip_at >= 0 && k == profile.blip_at)
            return 1'b1;
        if (profile.gap_at >= 0 && k >= profile.gap_at && k < profile.gap_at + profile.gap_clocks)
            return 1'b0;
        return profile.clocks < 0 || k < profile.clocks;
    endfunction

    // sets the profile of the start and of every level-up after it
    task automatic set_limit(input int clocks, input int gap_start, input int gap_length, input int blip,
                             input int delay);
        start_profile = '{clocks, gap_start, gap_length, blip, delay};
        level_profile = start_profile;
    endtask

    task automatic set_level_limit(input int clocks, input int gap_start, input int gap_length, input int blip,
                                   input int delay);
        level_profile = '{clocks, gap_start, gap_length, blip, delay};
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

    // VSEL SCHEDULE
    // vsel is set while en is low and changes in the low halves of the clocks
    // listed, once for every listing. Two listings of one clock make a pulse
    // that no falling edge samples.
    logic vsel_start = 1'b0;
    int   toggles[MAX_CLOCKS];
    int   last_toggle = 0;
    int   level_ups_expected = 0;
    int   level_window = 0;

    task automatic set_vsel(input logic level);
        vsel_start = level;
    endtask

    task automatic toggle_vsel(input int clock);
        toggles[clock]++;
        if (clock > last_toggle)
            last_toggle = clock;
    endtask

    // level-ups that the case expects, and their soft-start length (zero to
    // take the one that the level profile gives)
    task automatic expect_level_ups(input int count, input int window);
        level_ups_expected = count;
        level_window = window;
    endtask

    task automatic clear_case;
        foreach (toggles[i])
            toggles[i] = 0;
        last_toggle = 0;
        vsel_start = 1'b0;
        level_ups_expected = 0;
        level_window = 0;
    endtask

    function automatic int first_run_clock(input logic calibrate, input int window);
        return ON_CLOCKS + SETTLE_CLOCKS + (calibrate ? SAR_CLOCKS : 0) + window + RELEASE_CLOCKS
               + OUTPUT_SETTLE_CLOCKS;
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

    // OUTPUT EDGES
    // While en is high every output but strobe changes only on a rising
    // edge of clk.
    time last_clock_rise = 0;

    always @(posedge clk)
        last_clock_rise = $time;

    always @(trim or cal or on or ss or ready or release_step or lvl)
        if (en === 1'b1)
            check($time == last_clock_rise, $sformatf("an output changed %0t ns after a rising clock edge",
                                                     $time - last_clock_rise));

    // RELEASE STEPS
    // Every step while en is high is one count up and two clocks after the
    // last, and the code returns to 0 from 15 only with the fall of ss.
    time  step_changed_at;
    logic [3:0] last_step;
    time  step_one_at[$];
    time  step_last_at[$];
    time  step_cleared_at[$];

    always @(release_step)
        if (en) begin
            if (release_step == 4'd0) begin
                check(last_step === LAST_STEP, $sformatf("release_step fell to 0 from %0d", last_step));
                step_cleared_at.push_back($time);
            end else if (release_step == 4'd1) begin
                check(last_step === 4'd0, $sformatf("release_step went from %0d to 1", last_step));
                step_one_at.push_back($time);
            end else begin
                check(release_step === last_step + 4'd1,
                      $sformatf("release_step went from %0d to %0d", last_step, release_step));
                check($time - step_changed_at == STEP_CLOCKS * PERIOD,
                      $sformatf("release_step %0d came %0t ns after the last step", release_step,
                                $time - step_changed_at));
            end
            if (release_step == LAST_STEP)
                step_last_at.push_back($time);
            step_changed_at = $time;
            last_step = release_step;
        end

    // PHASE EDGES
    // Edge times since en rose; segment 0 is the start, and each level-up
    // adds one.
    time en_rise, on_rise, cal_fall, first_strobe;
    time ss_rises[$], ss_falls[$], ready_rises[$], ready_falls[$], lvl_falls[$];
    int  windows[$];  // soft-start clocks of each segment
    int  strobe_pulses;

    always @(posedge en) begin
        en_rise = $time;
        strobe_pulses = 0;
        first_strobe = 0;
        step_changed_at = 0;
        last_step = 4'd0;
        step_one_at.delete();
        step_last_at.delete();
        step_cleared_at.delete();
        ss_rises.delete();
        ss_falls.delete();
        ready_rises.delete();
        ready_falls.delete();
        lvl_falls.delete();
    end

    always @(posedge on) on_rise = $time;
    always @(negedge cal) cal_fall = $time;
    always @(posedge ss) if (en) ss_rises.push_back($time);
    always @(negedge ss) if (en) ss_falls.push_back($time);
    always @(posedge ready) if (en) ready_rises.push_back($time);
    always @(negedge ready) if (en) ready_falls.push_back($time);
    always @(negedge lvl) if (en) lvl_falls.push_back($time);

    always @(posedge strobe) begin
        if (strobe_pulses == 0)
            first_strobe = $time;
        strobe_pulses++;
    end

    // SEQUENCER CLOCK
    // Rising edges of the gated clock, counted from each change of en.
    int gated_rises = 0;

    always @(posedge dut.seq_clk)
        gated_rises++;

    always @(en)
        gated_rises = 0;

    // The start from en rising, then every level-up: the segment begins on
    // the fall of cal or lvl, which also starts the soft-start window.
    task automatic check_segment(input int segment, input time start, input int window);
        string where;

        where = $sformatf("segment %0d", segment);
        if (step_one_at.size() <= segment || step_last_at.size() <= segment || step_cleared_at.size() <= segment
            || ss_falls.size() <= segment || ready_rises.size() <= segment) begin
            check(1'b0, $sformatf("%s: a release or ready edge is missing", where));
            return;
        end
        check(step_one_at[segment] - start == (window + STEP_CLOCKS) * PERIOD,
              $sformatf("%s: first release step %0t ns after the soft-start began", where,
                        step_one_at[segment] - start));
        check(ss_falls[segment] - step_last_at[segment] == STEP_CLOCKS * PERIOD,
              $sformatf("%s: ss fell %0t ns after the last release step", where,
                        ss_falls[segment] - step_last_at[segment]));
        check(step_cleared_at[segment] == ss_falls[segment],
              $sformatf("%s: release_step cleared %0t ns after ss fell", where,
                        step_cleared_at[segment] - ss_falls[segment]));
        check(ss_falls[segment] - start == (window + RELEASE_CLOCKS) * PERIOD,
              $sformatf("%s: soft-start and release lasted %0t ns", where, ss_falls[segment] - start));
        check(ready_rises[segment] - ss_falls[segment] == OUTPUT_SETTLE_CLOCKS * PERIOD,
              $sformatf("%s: ready rose %0t ns after ss fell", where, ready_rises[segment] - ss_falls[segment]));
    endtask

    task automatic check_phase_lengths(input logic calibrate);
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
        check(ss_rises.size() == windows.size() && ready_falls.size() == windows.size() - 1
              && lvl_falls.size() == windows.size() - 1,
              $sformatf("%0d rises of ss, %0d falls of ready and %0d falls of lvl in %0d segments",
                        ss_rises.size(), ready_falls.size(), lvl_falls.size(), windows.size()));
        if (ss_rises.size() != windows.size() || lvl_falls.size() != windows.size() - 1
            || ready_falls.size() != windows.size() - 1)
            return;
        check(ss_rises[0] == on_rise, "ss did not rise with on");
        check_segment(0, cal_fall, windows[0]);

        // level-ups: ss rises as ready falls, and lvl falls four clocks later
        for (int segment = 1; segment < windows.size(); segment++) begin
            check(ss_rises[segment] == ready_falls[segment - 1],
                  $sformatf("level-up %0d: ss rose %0t ns after ready fell", segment,
                            ss_rises[segment] - ready_falls[segment - 1]));
            check(lvl_falls[segment - 1] - ss_rises[segment] == LEVEL_UP_CLOCKS * PERIOD,
                  $sformatf("level-up %0d: lvl fell %0t ns after ss rose", segment,
                            lvl_falls[segment - 1] - ss_rises[segment]));
            check_segment(segment, lvl_falls[segment - 1], windows[segment]);
        end
    endtask

    // ONE SEQUENCE FROM EN RISING
    // Every output and the gated clock are checked after each clock edge
    // against a schedule that the bench keeps, and limit and vsel are driven
    // in between. The sequencer sees at edge n the vsel set in the low half
    // of clock n - VSEL_LAG. With drop_clock above zero, en falls in the low
    // half of that clock and the task returns after the reset checks.
    // soft_start_clocks is the start's window that the case expects, zero to
    // take the one the profile gives.
    task automatic run_sequence(input int offset, input int step, input logic cal_en_start,
                                input int flip_clock, input logic calibrate,
                                input logic [4:0] expected_code, input int drop_clock,
                                input int soft_start_clocks);
        int          search_start;
        int          cal_clock;     // edge that lowers cal
        int          ss_rise;       // edge that raises ss in the present segment
        int          soft_start;    // edge that starts its soft-start
        int          lvl_fall;      // edge that ends a level-up
        int          release_start;
        int          settle_start;
        int          run_start;
        int          window;
        int          expected_rises;
        int          step_index;
        logic        vsel_at[MAX_CLOCKS];
        logic        seen;
        logic        gate_open;
        logic        exp_lvl;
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
        profile = start_profile;
        if (soft_start_clocks == 0)
            soft_start_clocks = expected_soft_start();
        else
            check(soft_start_clocks == expected_soft_start(),
                  $sformatf("case expects %0d soft-start clocks, the limit profile gives %0d",
                            soft_start_clocks, expected_soft_start()));

        // start schedule
        search_start = ON_CLOCKS + SETTLE_CLOCKS;
        cal_clock = search_start + (calibrate ? SAR_CLOCKS : 0);
        ss_rise = ON_CLOCKS;
        soft_start = cal_clock;
        lvl_fall = -1;
        window = soft_start_clocks;
        windows.delete();
        windows.push_back(window);
        release_start = soft_start + window;
        settle_start = release_start + RELEASE_CLOCKS;
        run_start = settle_start + OUTPUT_SETTLE_CLOCKS;
        exp_lvl = 1'b0;
        expected_rises = 0;
        decided = '0;

        @(negedge clk);
        vsel = vsel_start;
        vsel_at[0] = vsel;
        #100 en = 1'b1;

        for (int n = 1; ; n++) begin
            @(posedge clk);
            #10;

            // What the sequencer does at edge n. In run the gate opens only
            // while the synchronised vsel and lvl differ.
            seen = n >= VSEL_LAG ? vsel_at[n - VSEL_LAG] : 1'b0;
            gate_open = n <= run_start || seen !== exp_lvl;
            expected_rises += gate_open;
            if (n == search_start)
                exp_lvl = seen;
            if (n > run_start && seen !== exp_lvl) begin
                if (seen) begin
                    exp_lvl = 1'b1;
                end else begin
                    profile = level_profile;
                    window = expected_soft_start();
                    if (level_window != 0)
                        check(level_window == window,
                              $sformatf("case expects %0d level-up soft-start clocks, the profile gives %0d",
                                        level_window, window));
                    windows.push_back(window);
                    ss_rise = n;
                    lvl_fall = n + LEVEL_UP_CLOCKS;
                    soft_start = lvl_fall;
                    release_start = soft_start + window;
                    settle_start = release_start + RELEASE_CLOCKS;
                    run_start = settle_start + OUTPUT_SETTLE_CLOCKS;
                end
            end
            if (n == lvl_fall)
                exp_lvl = 1'b0;

            where = $sformatf("offset %0d uV, window %0d, segment %0d, clock %0d", offset, window,
                              windows.size() - 1, n);
            in_search = 1'b0;
            exp_trim = MID_CODE;
            exp_cal = n < cal_clock;
            exp_on = n >= ON_CLOCKS;
            exp_ss = n >= ss_rise && n < settle_start;
            exp_ready = n >= run_start;
            exp_step = 4'd0;
            if (n >= release_start && n < settle_start)
                exp_step = 4'((n - release_start) / STEP_CLOCKS);

            if (n >= search_start && n < cal_clock) begin
                in_search = 1'b1;
                step_index = n - search_start;
                trial = decided | (MID_CODE >> step_index);
                if (above_mirror(trial))
                    decided = trial;
                exp_trim = trial;
            end else if (n >= cal_clock) begin
                exp_trim = expected_code;
            end

            check_outputs(exp_trim, exp_cal, exp_on, exp_ss, 1'b0, exp_ready, exp_step, exp_lvl,
                          {where, ", high half"});
            check(dut.seq_clk === gate_open, $sformatf("%s: sequencer clock %b, gate expected %s", where,
                                                       dut.seq_clk, gate_open ? "open" : "closed"));
            check(gated_rises == expected_rises,
                  $sformatf("%s: %0d sequencer clock edges since en rose, expected %0d", where, gated_rises,
                            expected_rises));

            if (profile.delay < PERIOD / 2) begin
                #(profile.delay - 10);
                limit = limit_level(n - soft_start);
            end

            @(negedge clk);
            #10;
            check_outputs(exp_trim, exp_cal, exp_on, exp_ss, in_search, exp_ready, exp_step, exp_lvl,
                          {where, ", low half"});
            check(dut.seq_clk === 1'b0, $sformatf("%s: sequencer clock high in a low half", where));

            if (profile.delay >= PERIOD / 2) begin
                #(profile.delay - PERIOD / 2 - 10);
                limit = limit_level(n - soft_start);
            end

            if (n == flip_clock)
                cal_en = ~cal_en;

            repeat (toggles[n])
                #(TOGGLE_STEP) vsel = ~vsel;
            vsel_at[n] = vsel;

            if (n == drop_clock) begin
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
                clear_case();
                return;
            end

            if (n >= run_start + 3 && n >= last_toggle + VSEL_LAG + 3)
                break;
            if (n == MAX_CLOCKS - 1) begin
                check(1'b0, {where, ": sequence did not settle in run"});
                break;
            end
        end

        if (calibrate)
            check(decided === expected_code, $sformatf("%s: bench search reached %b", where, decided));
        check(windows.size() - 1 == level_ups_expected,
              $sformatf("%s: %0d level-ups, the case expects %0d", where, windows.size() - 1, level_ups_expected));
        check_phase_lengths(calibrate);

        en = 1'b0;
        limit = 1'b0;
        #1 check_reset({where, ", at once after en fell"});
        repeat (2) @(posedge clk);
        #10 check(gated_rises == 2, $sformatf("%s: %0d sequencer clock edges in 2 clocks with en low",
                                              where, gated_rises));
        sequences++;
        clear_case();
    endtask

    // SEQUENCES
    // Soft-start clock numbers below count from the edge that lowers cal, or
    // lvl in a level-up. run is the first clock in run after the start; a
    // level-up started at clock up lowers lvl at up + 4.
    int run;
    int waiting [4];  // clocks from en to a vsel change that waits for run
    int dropped [7];  // clocks from en to an en fall in a level change
    int up;

    initial begin
        $timeformat(-9, 0, "", 0);
        clear_case();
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

        // level down in run: lvl rises three edges after vsel, ready stays high
        set_limit(40, -1, 0, -1, 300);
        run = first_run_clock(1'b1, 50);
        toggle_vsel(run + 5);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 50);
        set_limit(40, -1, 0, -1, 700);
        toggle_vsel(run + 40);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 50);

        // level up in run, with and without calibration at the start
        set_limit(40, -1, 0, -1, 300);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        expect_level_ups(1, 50);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 50);
        set_limit(60, -1, 0, -1, 700);
        set_level_limit(25, -1, 0, -1, 700);
        set_vsel(1'b1);
        toggle_vsel(first_run_clock(1'b0, 70) + 12);
        expect_level_ups(1, 35);
        run_sequence(5000, 900, 1'b0, 0, 1'b0, MID_CODE, 0, 70);

        // level-up soft-starts: limit low from the start, gaps, a blip, and
        // limit high until the last clock of the window or beyond it
        set_limit(40, -1, 0, -1, 300);
        run = first_run_clock(1'b1, 50);
        set_level_limit(0, -1, 0, -1, 300);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        expect_level_ups(1, LIMIT_LOW_CLOCKS);
        run_sequence(450, 900, 1'b1, 0, 1'b1, 5'd16, 0, 50);
        set_level_limit(60, 20, 7, -1, 700);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        expect_level_ups(1, 70);
        run_sequence(450, 900, 1'b1, 0, 1'b1, 5'd16, 0, 50);
        set_level_limit(30, -1, 0, 37, 300);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        expect_level_ups(1, 48);
        run_sequence(450, 900, 1'b1, 0, 1'b1, 5'd16, 0, 50);
        set_level_limit(-1, -1, 0, -1, 300);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        expect_level_ups(1, SOFT_START_CLOCKS);
        run_sequence(450, 900, 1'b1, 0, 1'b1, 5'd16, 0, 50);
        set_level_limit(374, -1, 0, -1, 700);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        expect_level_ups(1, SOFT_START_CLOCKS);
        run_sequence(450, 900, 1'b1, 0, 1'b1, 5'd16, 0, 50);
        set_level_limit(373, -1, 0, -1, 300);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        expect_level_ups(1, SOFT_START_CLOCKS - 1);
        run_sequence(450, 900, 1'b1, 0, 1'b1, 5'd16, 0, 50);

        // A start that times out with limit low for its last 7 or 6 samples
        // leaves that count behind. The level-up's soft-start must still
        // count from zero, though its first two samples are low.
        set_limit(375, -1, 0, -1, 300);
        set_level_limit(30, -1, 0, -1, 300);
        set_vsel(1'b1);
        toggle_vsel(first_run_clock(1'b1, SOFT_START_CLOCKS) + 5);
        expect_level_ups(1, 40);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, SOFT_START_CLOCKS);
        set_limit(376, -1, 0, -1, 700);
        set_level_limit(0, -1, 0, 2, 700);
        set_vsel(1'b1);
        toggle_vsel(first_run_clock(1'b0, SOFT_START_CLOCKS) + 5);
        expect_level_ups(1, 13);
        run_sequence(0, 900, 1'b0, 0, 1'b0, MID_CODE, 0, SOFT_START_CLOCKS);

        // vsel changed while en is low, in the en synchroniser and on either
        // side of the sample that ends bias settling
        set_limit(40, -1, 0, -1, 300);
        run = first_run_clock(1'b1, 50);
        set_vsel(1'b1);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(1);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 50);
        toggle_vsel(SETTLE_CLOCKS);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 50);
        toggle_vsel(SETTLE_CLOCKS + 1);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(SETTLE_CLOCKS + 1);
        expect_level_ups(1, 50);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 50);

        // vsel changed in the search, soft-start, release and output settling
        // waits for run, from either level
        waiting[0] = ON_CLOCKS + SETTLE_CLOCKS + 2;
        waiting[1] = run - 70;
        waiting[2] = run - 25;
        waiting[3] = run - 6;
        for (int i = 0; i < 4; i++) begin
            toggle_vsel(waiting[i]);
            run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, 50);
            set_vsel(1'b1);
            toggle_vsel(waiting[i]);
            expect_level_ups(1, 50);
            run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, 50);
        end

        // vsel seen on the edge that enters run, on the first edge in run and
        // on the second, after one closed edge
        toggle_vsel(run - VSEL_LAG);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, 50);
        toggle_vsel(run - VSEL_LAG + 1);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, 50);
        toggle_vsel(run - VSEL_LAG + 2);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(run - VSEL_LAG);
        expect_level_ups(1, 50);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(run - VSEL_LAG + 2);
        expect_level_ups(1, 50);
        run_sequence(-6750, 900, 1'b1, 0, 1'b1, 5'd8, 0, 50);

        // vsel raised again in every phase of a level-up waits for its run
        up = run + 5 + VSEL_LAG;
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        toggle_vsel(up);
        expect_level_ups(1, 50);
        run_sequence(13049, 900, 1'b1, 0, 1'b1, 5'd30, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        toggle_vsel(up + LEVEL_UP_CLOCKS - VSEL_LAG);
        expect_level_ups(1, 50);
        run_sequence(13049, 900, 1'b1, 0, 1'b1, 5'd30, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        toggle_vsel(up + LEVEL_UP_CLOCKS + 20);
        expect_level_ups(1, 50);
        run_sequence(13049, 900, 1'b1, 0, 1'b1, 5'd30, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        toggle_vsel(up + LEVEL_UP_CLOCKS + 50 + 11);
        expect_level_ups(1, 50);
        run_sequence(13049, 900, 1'b1, 0, 1'b1, 5'd30, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        toggle_vsel(up + LEVEL_UP_CLOCKS + 50 + RELEASE_CLOCKS + 4);
        expect_level_ups(1, 50);
        run_sequence(13049, 900, 1'b1, 0, 1'b1, 5'd30, 0, 50);

        // two changes in quick succession: pulses of one and two clocks, and
        // a pulse between two falling edges, which no sample sees
        toggle_vsel(run + 5);
        toggle_vsel(run + 6);
        expect_level_ups(1, 50);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        toggle_vsel(run + 6);
        expect_level_ups(1, 50);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 50);
        toggle_vsel(run + 5);
        toggle_vsel(run + 7);
        expect_level_ups(1, 50);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 50);
        toggle_vsel(run + 5);
        toggle_vsel(run + 5);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 50);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        toggle_vsel(run + 5);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 50);
        toggle_vsel(ON_CLOCKS + SETTLE_CLOCKS + 1);
        toggle_vsel(ON_CLOCKS + SETTLE_CLOCKS + 2);
        run_sequence(-2700, 900, 1'b1, 0, 1'b1, 5'd13, 0, 50);

        // down, up and down again, then two level-ups in a row
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        toggle_vsel(run + 5 + VSEL_LAG + LEVEL_UP_CLOCKS + 50 + RELEASE_CLOCKS + OUTPUT_SETTLE_CLOCKS + 10);
        toggle_vsel(run + 5 + VSEL_LAG + LEVEL_UP_CLOCKS + 50 + RELEASE_CLOCKS + OUTPUT_SETTLE_CLOCKS + 30);
        expect_level_ups(2, 50);
        run_sequence(4950, 900, 1'b1, 0, 1'b1, 5'd21, 0, 50);
        set_limit(40, -1, 0, -1, 300);
        set_level_limit(-1, 200, 7, -1, 300);
        set_vsel(1'b1);
        toggle_vsel(run + 5);
        toggle_vsel(run + 5 + VSEL_LAG + LEVEL_UP_CLOCKS + SOFT_START_CLOCKS + RELEASE_CLOCKS
                    + OUTPUT_SETTLE_CLOCKS + 3);
        toggle_vsel(run + 5 + VSEL_LAG + LEVEL_UP_CLOCKS + SOFT_START_CLOCKS + RELEASE_CLOCKS
                    + OUTPUT_SETTLE_CLOCKS + 4);
        expect_level_ups(2, SOFT_START_CLOCKS);
        run_sequence(4950, 900, 1'b1, 0, 1'b1, 5'd21, 0, 50);

        // en dropped during a level change: before the synchroniser passes a
        // fall, on the edge that starts the level-up, in its bias clocks, on
        // the edge that lowers lvl, in its soft-start, release and settling,
        // and on the edge that raises lvl; each followed by a full sequence
        set_limit(40, -1, 0, -1, 300);
        dropped[0] = run + 6;
        dropped[1] = up;
        dropped[2] = up + 2;
        dropped[3] = up + LEVEL_UP_CLOCKS;
        dropped[4] = up + LEVEL_UP_CLOCKS + 30;
        dropped[5] = up + LEVEL_UP_CLOCKS + 50 + 19;
        dropped[6] = up + LEVEL_UP_CLOCKS + 50 + RELEASE_CLOCKS + 5;
        for (int i = 0; i < 7; i++) begin
            set_vsel(1'b1);
            toggle_vsel(run + 5);
            run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, dropped[i], 50);
            // after the drop on the level-up's first edge, restart at 1.0 V
            if (i == 1)
                set_vsel(1'b1);
            run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 50);
        end
        toggle_vsel(run + 5);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, up, 50);
        run_sequence(3100, 900, 1'b1, 0, 1'b1, 5'd19, 0, 50);

        check(sequences == SEQUENCES, $sformatf("%0d sequences ran", sequences));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence ends the run without figures.
    initial begin
        #(SEQUENCES * 1500 * PERIOD);
        $fatal(1, "bench did not finish");
    end

endmodule
