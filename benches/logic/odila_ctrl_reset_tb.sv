// Reset test of odila_ctrl: no output may be unknown once en has been low.

`timescale 1ns / 1ps

module odila_ctrl_reset_tb;

    localparam int PERIOD = 1000;
    localparam int SAMPLE = 50;
    localparam int SEQUENCE_CLOCKS = 450;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       en = 1'b1;
    logic       cal_en = 1'b1;
    logic       vsel = 1'bx;
    logic       cmp = 1'bx;
    logic       limit = 1'bx;
    logic [4:0] trim;
    logic       cal;
    logic       on;
    logic       ss;
    logic       strobe;
    logic       ready;
    logic [3:0] release_step;
    logic       lvl;

    logic [14:0] outputs;
    logic       reset_applied = 1'b0;
    int         unknown_before = 0;
    int         unknown_after = 0;
    int         samples = 0;

    assign outputs = {trim, cal, on, ss, strobe, ready, release_step, lvl};

    always #(PERIOD / 2)
        if (clock_running)
            clk = ~clk;

    odila_ctrl dut (.*);

    // LATCH MODEL
    // cmp is unknown while the latch is unpowered and toggles on every
    // decision, so both branches of the search are taken.
    always @(posedge strobe)
        cmp <= #20 (cmp === 1'b1) ? 1'b0 : 1'b1;

    always @(negedge en)
        cmp = 1'bx;

    // CLAMP COMPARATOR MODEL
    // limit is unknown while en is low, low once on has biased the
    // comparator, and high for limit_clocks clocks from the fall of cal, or
    // of lvl at the end of a level-up.
    int limit_clocks = 40;

    always @(posedge on)
        limit = 1'b0;

    always @(negedge cal or negedge lvl) begin : clamp
        if (limit_clocks > 0 && en === 1'b1) begin
            #300 limit = 1'b1;
            repeat (limit_clocks) @(posedge clk);
            #300 limit = 1'b0;
        end
    end

    always @(negedge en) begin
        disable clamp;
        limit = 1'bx;
    end

    // SAMPLING
    // Every output bit is sampled on a fixed grid and just after every
    // clock edge.
    function automatic int count_unknown(input logic [14:0] value);
        int count = 0;
        for (int i = 0; i < 15; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample;
        if (reset_applied) begin
            unknown_after += count_unknown(outputs);
            samples++;
        end else begin
            unknown_before += count_unknown(outputs);
        end
    endtask

    always #(SAMPLE) sample();

    // en low for three clocks, then high again
    task automatic restart;
        #200 en = 1'b0;
        repeat (3) @(posedge clk);
        #200 en = 1'b1;
    endtask

    always @(clk) #1 sample();

    // SEQUENCE
    // The flops power up unknown with en high and no clock, then en falls
    // with the clock still stopped, so the reset must act without an edge.
    initial begin
        #(3 * SAMPLE + 10);
        en = 1'b0;
        vsel = 1'b1;
        reset_applied = 1'b1;
        #(PERIOD);
        clock_running = 1'b1;

        // a level-up and a level down in run
        repeat (3) @(posedge clk);
        #200 en = 1'b1;
        repeat (150) @(posedge clk);
        #300 vsel = 1'b0;
        repeat (150) @(posedge clk);
        #300 vsel = 1'b1;
        repeat (SEQUENCE_CLOCKS - 300) @(posedge clk);

        restart();
        repeat (9) @(posedge clk);
        #700 en = 1'b0;
        #300 en = 1'b1;
        limit_clocks = 1000;
        repeat (SEQUENCE_CLOCKS) @(posedge clk);

        // vsel falls in soft-start, so the level-up waits for run
        limit_clocks = 0;
        cal_en = 1'b0;
        restart();
        repeat (12) @(posedge clk);
        #300 vsel = 1'b0;
        repeat (SEQUENCE_CLOCKS - 12) @(posedge clk);

        // en dropped in the soft-start of a level-up
        limit_clocks = 40;
        vsel = 1'b1;
        restart();
        repeat (120) @(posedge clk);
        #300 vsel = 1'b0;
        repeat (30) @(posedge clk);
        restart();
        repeat (SEQUENCE_CLOCKS) @(posedge clk);
        #(PERIOD);

        if (unknown_before == 0)
            $fatal(1, "outputs were known before reset, so the test cannot see a missing reset");
        if (samples == 0)
            $fatal(1, "no sample was taken after reset");
        $display("unknown_outputs = %0d", unknown_after);
        $finish;
    end

endmodule
