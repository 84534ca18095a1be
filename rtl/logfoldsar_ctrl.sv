// ---------------------------------------------------------------------------
// logfoldsar_ctrl.sv  conversion controller, SAR bit registers, correction
// ---------------------------------------------------------------------------

module logfoldsar_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic       SIGN,
    input  logic [7:1] THERM,
    input  logic       CMP_P,
    input  logic       CMP_N,
    input  logic       CMP_READY,
    output logic       TRACK,
    output logic       FLASH,
    output logic       SAR,
    output logic [5:0] DAC_EN,
    output logic [5:0] DAC_UP,
    output logic [9:0] DOUT,
    output logic       DRDY,
    output logic       TDO,
    output logic       TSYNC
);

    localparam int LAST_NORMAL = 9;
    localparam int LAST_TESTER = 11;
    localparam int FRAME_BITS  = 9;

    // -----------------------------------------------------------------------
    // Reset: asserted at once, released on a rising edge
    // -----------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset = ~reset_sync[1];

    // -----------------------------------------------------------------------
    // Clock count, rising edge
    // -----------------------------------------------------------------------
    logic [3:0] count;
    logic       tester;
    logic       last_clock;

    assign last_clock = tester ? (count == 4'(LAST_TESTER)) : (count == 4'(LAST_NORMAL));

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            count  <= 4'(LAST_NORMAL);
            tester <= 1'b0;
        end else if (last_clock) begin
            count  <= 4'd0;
            tester <= TEST;
        end else begin
            count  <= count + 4'd1;
        end

    // -----------------------------------------------------------------------
    // Phases, falling edge
    // -----------------------------------------------------------------------
    // Every phase and the SAR cycle move on the falling edge, while the
    // comparators are in reset, so that a ready rising with the clock finds
    // its cycle already selected.  Track restarts on the falling edge after
    // the last comparison, two nanoseconds before the code is registered.
    // In reset every switch is open, so the bootstraps charge before the
    // first track.
    logic       sar_phase;
    logic [6:0] sar_cycle;
    logic       decision_clear;

    always_ff @(negedge CLK or posedge reset)
        if (reset) begin
            sar_phase      <= 1'b0;
            sar_cycle      <= '0;
            decision_clear <= 1'b1;
        end else begin
            if (count == 4'd1)
                decision_clear <= 1'b0;
            if (count == 4'd2) begin
                sar_phase <= ~tester;
                sar_cycle <= {6'd0, ~tester};
            end else if (sar_phase) begin
                sar_cycle <= {sar_cycle[5:0], 1'b0};
            end
            if (last_clock) begin
                sar_phase      <= 1'b0;
                decision_clear <= 1'b1;
            end
        end

    // -----------------------------------------------------------------------
    // Phase outputs, rising edge, half a clock ahead
    // -----------------------------------------------------------------------
    // TRACK, FLASH and SAR are set on the rising edge before the falling
    // edge on which the phase moves, and the clock gating takes them in
    // latches that are open while CLK is low.  The sampling, prepare and
    // flash edges then come from CLK itself, and the controller's own delay
    // only has to stay under half a clock.  The reset value of TRACK is the
    // value of the first falling edge after reset, masked until the release.
    logic [3:0] count_next;
    logic       tester_next;
    logic       last_next;
    logic       track_q;

    assign count_next  = last_clock ? 4'd0 : count + 4'd1;
    assign tester_next = last_clock ? TEST : tester;
    assign last_next   = tester_next ? (count_next == 4'(LAST_TESTER)) : (count_next == 4'(LAST_NORMAL));

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            track_q <= 1'b1;
            FLASH   <= 1'b0;
            SAR     <= 1'b0;
        end else begin
            if (count_next == 4'd1) begin
                track_q <= 1'b0;
                FLASH   <= 1'b1;
            end
            if (count_next == 4'd2) begin
                FLASH <= 1'b0;
                SAR   <= ~tester_next;
            end
            if (last_next) begin
                track_q <= 1'b1;
                SAR     <= 1'b0;
            end
        end

    assign TRACK = track_q & ~reset;

    // -----------------------------------------------------------------------
    // SAR decisions, rising edge of CMP_READY
    // -----------------------------------------------------------------------
    // CMP_READY, gated with CLK, clocks one register a bit, which is set by
    // the ready of its own cycle.  The gate keeps a ready that rises after
    // the fall out of the cycle selected on that fall, and only delays one
    // that reaches it ahead of CLK.  The registers are held clear through
    // reset and from the start of track by decision_clear, which is
    // released on a falling edge.
    logic       decision_clock;
    logic [6:0] decided;

    assign decision_clock = CMP_READY & CLK;

    always_ff @(posedge decision_clock or posedge decision_clear)
        if (decision_clear) decided <= '0;
        else                decided <= decided | sar_cycle;

    // -----------------------------------------------------------------------
    // Decision value
    // -----------------------------------------------------------------------
    // CMP_READY rises with the first comparator output to move, and the
    // other one follows up to 0.12 ns later at ss_cold, so CMP_P is
    // not settled at the ready edge and is not sampled there.  A changed
    // decision always moves the rising output first, so with the previous
    // decision known CMP_P and CMP_N give the new one at once.  DAC_UP of
    // the bit in its cycle follows it before DAC_EN rises, which keeps
    // CMP_READY out of that path.
    logic       previous_up;
    logic       decision_up;
    logic [6:0] bit_value;
    logic [6:0] bit_now;
    logic [5:0] bit_up;

    assign decision_up = CMP_P & ~(previous_up & CMP_N);
    assign bit_now     = (sar_cycle & decided & {7{decision_up}}) | bit_value;
    assign bit_up      = (sar_cycle[5:0] & {6{decision_up}}) | bit_value[5:0];

    // -----------------------------------------------------------------------
    // Bit values and decision deadline, falling edge
    // -----------------------------------------------------------------------
    // Each bit is frozen at the fall of its clock and holds 0 until then.
    // A bit still undecided there is taken as 0: bit_missed drives its
    // capacitor down, as the code counts it, and a later ready finds the
    // cycle gone.  A decision that slow had a small input, so the later
    // bits bring the residue back to about one LSB.  L drives no capacitor
    // and is counted 0 by the code already.
    logic [5:0] bit_missed;

    always_ff @(negedge CLK or posedge reset)
        if (reset) begin
            previous_up <= 1'b0;
            bit_value   <= '0;
            bit_missed  <= '0;
        end else begin
            previous_up <= CMP_P;
            if (last_clock) begin
                bit_value  <= '0;
                bit_missed <= '0;
            end else begin
                bit_value  <= bit_now;
                bit_missed <= bit_missed | (sar_cycle[5:0] & ~decided[5:0]);
            end
        end

    // R, B4..B0 drive the CDAC; the seventh decision (L) does not
    for (genvar k = 0; k < 6; k++) begin : g_dac
        assign DAC_EN[5-k] = decided[k] | bit_missed[k];
        assign DAC_UP[5-k] = bit_up[k];
    end

    // -----------------------------------------------------------------------
    // Flash capture, rising edge of the first SAR clock
    // -----------------------------------------------------------------------
    // The flash latches hold their decision until the next track.  They are
    // read on the rising edge that starts the SAR phase, because at ss_cold
    // the sign and the flash together take longer than half a clock.
    logic       sign_q;
    logic [7:1] therm_q;

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            sign_q  <= 1'b0;
            therm_q <= 7'd0;
        end else if (count == 4'd2) begin
            sign_q  <= SIGN;
            therm_q <= THERM;
        end

    // -----------------------------------------------------------------------
    // Decision capture, falling edge
    // -----------------------------------------------------------------------
    // The seven bits are taken on the falling edge that restarts track,
    // ahead of their clear, and the code is formed from them on the next
    // rising edge.
    logic [6:0] sar_part;
    logic       code_valid;

    always_ff @(negedge CLK or posedge reset)
        if (reset) begin
            sar_part   <= '0;
            code_valid <= 1'b0;
        end else begin
            code_valid <= last_clock && sar_phase;
            if (last_clock && sar_phase)
                sar_part <= {bit_now[0], bit_now[1], bit_now[2], bit_now[3],
                             bit_now[4], bit_now[5], bit_now[6]};
        end

    // -----------------------------------------------------------------------
    // Addition-only correction
    // -----------------------------------------------------------------------
    logic [2:0] ones;
    logic [9:0] code;
    logic       redundancy_used;

    always_comb begin
        ones = 3'd0;
        for (int j = 1; j <= 7; j++)
            ones = ones + 3'(therm_q[j]);
    end

    assign code = (sign_q ? 10'd448 : 10'd0) + {1'b0, ones, 6'd0} + {3'd0, sar_part};

    always_comb
        if (sign_q && ones == 3'd0)       redundancy_used = (sar_part < 7'd64) || (sar_part > 7'd95);
        else if (!sign_q && ones == 3'd7) redundancy_used = (sar_part < 7'd32) || (sar_part > 7'd63);
        else if (!sign_q && ones == 3'd0) redundancy_used = (sar_part > 7'd95);
        else if (sign_q && ones == 3'd7)  redundancy_used = (sar_part < 7'd32);
        else                              redundancy_used = (sar_part < 7'd32) || (sar_part > 7'd95);

    // -----------------------------------------------------------------------
    // Code register and redundancy flag
    // -----------------------------------------------------------------------
    logic red;
    logic frame_load;

    assign frame_load = tester && (count == 4'd2);

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            DOUT <= 10'd0;
            DRDY <= 1'b0;
            red  <= 1'b0;
        end else begin
            DRDY <= code_valid;
            if (code_valid)
                DOUT <= code;
            if (code_valid && redundancy_used) red <= 1'b1;
            else if (frame_load)               red <= 1'b0;
        end

    // -----------------------------------------------------------------------
    // Tester frame: SIGN, THERM[7:1], RED on TDO
    // -----------------------------------------------------------------------
    // The frame is loaded on the rising edge that ends the flash clock and
    // shifted on rising edges, so a tester samples each bit on a falling
    // edge.  The flag is cleared as it is loaded.
    logic [FRAME_BITS-1:0] frame;

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            frame <= '0;
            TDO   <= 1'b0;
            TSYNC <= 1'b0;
        end else if (tester && count == 4'd2) begin
            frame <= {THERM[7], THERM[6], THERM[5], THERM[4], THERM[3], THERM[2], THERM[1], red, 1'b0};
            TDO   <= SIGN;
            TSYNC <= 1'b1;
        end else begin
            frame <= {frame[FRAME_BITS-2:0], 1'b0};
            TDO   <= frame[FRAME_BITS-1];
            TSYNC <= 1'b0;
        end

endmodule
