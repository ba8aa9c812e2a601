// Power-up sequencer and offset-trim SAR of the ODILA regulator.

`timescale 1ns / 1ps

module odila_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_en,
    input  logic       cmp,
    input  logic       limit,
    output logic [4:0] trim,
    output logic       cal,
    output logic       on,
    output logic       ss,
    output logic       strobe,
    output logic       ready,
    output logic [3:0] release_step
);

    localparam int SETTLE_CLOCKS = 4;
    localparam int SOFT_START_CLOCKS = 384;
    localparam int LIMIT_LOW_CLOCKS = 8;
    localparam int RELEASE_CLOCKS = 32;
    localparam int OUTPUT_SETTLE_CLOCKS = 8;
    localparam logic [4:0] MID_CODE = 5'b10000;

    typedef enum logic [2:0] {
        OFF,
        SETTLE,
        SEARCH,
        SOFT_START,
        RELEASE,
        OUTPUT_SETTLE,
        RUN
    } phase_t;

    // CLOCK GATE
    // Every register runs on seq_clk, which stops once the phase reaches RUN.
    // Only en low leaves RUN, and the reset that it causes opens the gate
    // again. The en synchroniser is gated too. It needs no edge in run, since
    // en low clears it at once, and its reset must come from the clock net of
    // the flops that it resets, or the gate's delay races the two.
    phase_t phase;
    logic   seq_clk;

    odila_clock_gate sequencer_gate (
        .clk       (clk),
        .enable    (phase != RUN),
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

    // SEQUENCER AND SAR REGISTER
    // cal_en is read once, at the end of bias settling.
    logic [8:0] count;
    logic [2:0] low_count;  // soft-start clocks since limit was last high
    logic [4:0] trial;      // bit under test, one-hot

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
            low_count    <= '0;
            release_step <= '0;
        end else begin
            case (phase)
                // The clamp is armed with on, so its bias has settled before
                // cal falls and the isolation gate closes.
                OFF: begin
                    phase <= SETTLE;
                    count <= '0;
                    on    <= 1'b1;
                    ss    <= 1'b1;
                end

                SETTLE: begin
                    count <= count + 9'd1;
                    if (count == SETTLE_CLOCKS - 1) begin
                        count <= '0;
                        if (cal_en_sync[1]) begin
                            phase <= SEARCH;
                            trial <= MID_CODE;
                            trim  <= MID_CODE;
                        end else begin
                            phase <= SOFT_START;
                            cal   <= 1'b0;
                        end
                    end
                end

                // Keep the bit under test when cmp is high (OTA output above
                // the mirror node), since a higher code pulls the output down.
                SEARCH: begin
                    trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        phase <= SOFT_START;
                        count <= '0;
                        cal   <= 1'b0;
                    end
                end

                // The window ends on the eighth low sample of limit in a row,
                // or on its last clock if the clamp never lets go.
                SOFT_START: begin
                    count     <= count + 9'd1;
                    low_count <= limit_sync[1] ? 3'd0 : low_count + 3'd1;
                    if ((!limit_sync[1] && low_count == LIMIT_LOW_CLOCKS - 1)
                        || count == SOFT_START_CLOCKS - 1) begin
                        phase <= RELEASE;
                        count <= '0;
                    end
                end

                // one step every second clock, the last one held two clocks
                RELEASE: begin
                    count <= count + 9'd1;
                    if (count[0] && release_step != 4'd15)
                        release_step <= release_step + 4'd1;
                    if (count == RELEASE_CLOCKS - 1) begin
                        phase <= OUTPUT_SETTLE;
                        count <= '0;
                        ss    <= 1'b0;
                    end
                end

                OUTPUT_SETTLE: begin
                    count <= count + 9'd1;
                    if (count == OUTPUT_SETTLE_CLOCKS - 1) begin
                        phase <= RUN;
                        ready <= 1'b1;
                    end
                end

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
