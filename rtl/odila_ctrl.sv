// Power-up sequencer, offset-trim SAR and output-level control of the ODILA regulator.

`timescale 1ns / 1ps

module odila_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_en,
    input  logic       vsel,
    input  logic       cmp,
    input  logic       limit,
    output logic [4:0] trim,
    output logic       cal,
    output logic       on,
    output logic       ss,
    output logic       strobe,
    output logic       ready,
    output logic [3:0] release_step,
    output logic       lvl
);

    localparam int SETTLE_CLOCKS = 4;
    localparam int SOFT_START_CLOCKS = 384;
    localparam int LIMIT_LOW_CLOCKS = 8;
    localparam int RELEASE_CLOCKS = 32;
    localparam int OUTPUT_SETTLE_CLOCKS = 8;
    localparam int LEVEL_UP_CLOCKS = 4;
    localparam logic [4:0] MID_CODE = 5'b10000;

    typedef enum logic [2:0] {
        OFF,
        SETTLE,
        SEARCH,
        SOFT_START,
        RELEASE,
        OUTPUT_SETTLE,
        RUN,
        LEVEL_UP
    } phase_t;

    phase_t     phase;
    phase_t     next_phase;
    logic       seq_clk;
    logic [1:0] vsel_sync;

    // VSEL SYNCHRONISER
    // The only flops on the free clock, since vsel must be seen in run, where
    // seq_clk stops. They take the falling edge, so that their output changes
    // half a period away from every rising edge of seq_clk, whatever the
    // gate's delay (the gate-level netlist has no clock tree).
    always_ff @(negedge clk or negedge en) begin
        if (!en)
            vsel_sync <= 2'b00;
        else
            vsel_sync <= {vsel_sync[0], vsel};
    end

    // CLOCK GATE
    // The gate is open in every phase but run, and in run while the
    // synchronised vsel and lvl differ, which passes the one edge that raises
    // lvl or starts the level-up. en low opens it again through the reset.
    // The en synchroniser is gated too. It needs no edge in run, since en low
    // clears it at once, and its reset must come from the clock net of the
    // flops that it resets, or the gate's delay races the two.
    odila_clock_gate sequencer_gate (
        .clk       (clk),
        .enable    (phase != RUN || vsel_sync[1] != lvl),
        .gated_clk (seq_clk)
    );

    // EN, CAL_EN AND LIMIT SYNCHRONISERS
    // All three chains clear as soon as en falls. The sequencer resets on the
    // en chain's output, so its reset is asserted at once and released on the
    // second rising clock edge after en rises.
    logic [1:0] en_sync;
    logic [1:0] cal_en_sync;
    logic [1:0] limit_sync;
    logic       reset_n;

    always_ff @(posedge seq_clk or negedge en) begin
        if (!en) begin
            en_sync     <= 2'b00;
            cal_en_sync <= 2'b00;
            limit_sync  <= 2'b00;
        end else begin
            en_sync     <= {en_sync[0], 1'b1};
            cal_en_sync <= {cal_en_sync[0], cal_en};
            limit_sync  <= {limit_sync[0], limit};
        end
    end

    assign reset_n = en_sync[1];

    // PHASE CHANGES
    // cal_en and vsel are read at the end of bias settling. A fall of vsel
    // in run starts the level-up, and any other change of vsel outside run
    // waits for run. The block is an always @(*), because Icarus reports
    // every bit select in an always_comb as unsupported.
    logic [8:0] count;
    logic [2:0] low_count;  // soft-start clocks since limit was last high
    logic [4:0] trial;      // bit under test, one-hot

    always @(*) begin
        next_phase = phase;
        case (phase)
            OFF:
                next_phase = SETTLE;
            SETTLE:
                if (count == SETTLE_CLOCKS - 1)
                    next_phase = phase_t'(cal_en_sync[1] ? SEARCH : SOFT_START);
            SEARCH:
                if (trial[0])
                    next_phase = SOFT_START;
            // the eighth low sample of limit in a row, or the last clock if
            // the clamp never lets go
            SOFT_START:
                if ((!limit_sync[1] && low_count == LIMIT_LOW_CLOCKS - 1) || count == SOFT_START_CLOCKS - 1)
                    next_phase = RELEASE;
            RELEASE:
                if (count == RELEASE_CLOCKS - 1)
                    next_phase = OUTPUT_SETTLE;
            OUTPUT_SETTLE:
                if (count == OUTPUT_SETTLE_CLOCKS - 1)
                    next_phase = RUN;
            RUN:
                if (lvl && !vsel_sync[1])
                    next_phase = LEVEL_UP;
            LEVEL_UP:
                if (count == LEVEL_UP_CLOCKS - 1)
                    next_phase = SOFT_START;
        endcase
    end

    // SEQUENCER AND SAR REGISTER
    always_ff @(posedge seq_clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= OFF;
            count <= '0;
            trial <= '0;
            trim  <= MID_CODE;
            cal   <= 1'b1;
            on    <= 1'b0;
            ss    <= 1'b0;
            ready <= 1'b0;
            lvl   <= 1'b0;
            low_count    <= '0;
            release_step <= '0;
        end else begin
            phase <= next_phase;

            // Every phase change clears the counts and the release code, so
            // the clamp is at full strength whenever ss rises, and a low-sample
            // count left over from an earlier soft-start cannot end the next.
            if (next_phase != phase) begin
                count        <= '0;
                low_count    <= '0;
                release_step <= '0;
            end else begin
                count <= count + 9'd1;
                if (phase == SOFT_START)
                    low_count <= limit_sync[1] ? 3'd0 : low_count + 3'd1;
                // one step every second clock, the last one held two clocks
                if (phase == RELEASE && count[0] && release_step != 4'd15)
                    release_step <= release_step + 4'd1;
            end

            case (phase)
                // The clamp is armed with on, so its bias has settled before
                // cal falls and the isolation gate closes.
                OFF: begin
                    on <= 1'b1;
                    ss <= 1'b1;
                end

                SETTLE:
                    if (next_phase != SETTLE) begin
                        lvl <= vsel_sync[1];
                        if (next_phase == SEARCH) begin
                            trial <= MID_CODE;
                            trim  <= MID_CODE;
                        end else begin
                            cal <= 1'b0;
                        end
                    end

                // Keep the bit under test when cmp is high (OTA output above
                // the mirror node), since a higher code pulls the output down.
                SEARCH: begin
                    trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
                    trial <= trial >> 1;
                    if (next_phase == SOFT_START)
                        cal <= 1'b0;
                end

                RELEASE:
                    if (next_phase == OUTPUT_SETTLE)
                        ss <= 1'b0;

                OUTPUT_SETTLE:
                    if (next_phase == RUN)
                        ready <= 1'b1;

                // The regulator cannot sink current, so a move to the lower
                // level only switches the tap. The move up is a soft-start.
                RUN:
                    if (next_phase == LEVEL_UP) begin
                        ready <= 1'b0;
                        ss    <= 1'b1;
                    end else begin
                        lvl <= vsel_sync[1];
                    end

                // The clamp's bias settles for four clocks before the tap moves.
                LEVEL_UP:
                    if (next_phase == SOFT_START)
                        lvl <= 1'b0;

                default: ;
            endcase
        end
    end

    // LATCH STROBE
    // strobe rises on the falling clock edge in the middle of each SAR clock,
    // half a period after the trial code is set, and falls on the next rising
    // edge, the one that samples cmp. The latch's set-reset stage holds cmp
    // across that edge. The two halves come from a falling-edge and a
    // rising-edge flop, and only one of them changes at each edge, so the XOR
    // is free of glitches.
    logic strobe_rise;
    logic strobe_fall;

    always_ff @(negedge seq_clk or negedge reset_n) begin
        if (!reset_n)
            strobe_rise <= 1'b0;
        else if (phase == SEARCH)
            strobe_rise <= ~strobe_rise;
    end

    always_ff @(posedge seq_clk or negedge reset_n) begin
        if (!reset_n)
            strobe_fall <= 1'b0;
        else
            strobe_fall <= strobe_rise;
    end

    assign strobe = strobe_rise ^ strobe_fall;

endmodule
