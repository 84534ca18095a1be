// ---------------------------------------------------------------------------
// logfoldsar_ctrl.sv  conversion controller, SAR bit latches, correction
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
    // comparators are in reset, so an open bit latch never sees the next
    // decision.  Track restarts on the falling edge after the last
    // comparison, two nanoseconds before the code is registered.  In reset
    // every switch is open, so the bootstraps charge before the first track.
    logic [2:0] cycle;

    always_ff @(negedge CLK or posedge reset)
        if (reset) begin
            TRACK <= 1'b0;
            FLASH <= 1'b0;
            SAR   <= 1'b0;
            cycle <= 3'd0;
        end else begin
            if (count == 4'd1) begin
                TRACK <= 1'b0;
                FLASH <= 1'b1;
            end
            if (count == 4'd2) begin
                FLASH <= 1'b0;
                SAR   <= ~tester;
                cycle <= 3'd0;
            end else if (SAR) begin
                cycle <= cycle + 3'd1;
            end
            if (last_clock) begin
                TRACK <= 1'b1;
                SAR   <= 1'b0;
            end
        end

    // -----------------------------------------------------------------------
    // SAR bit latches
    // -----------------------------------------------------------------------
    // Latch k is transparent while its cycle, CLK and the comparator's
    // ready are all high, so its capacitor switches as soon as the
    // comparator decides.  Track clears them.
    logic [6:0] bit_open;
    logic [6:0] bit_set;
    logic [6:0] bit_value;

    for (genvar k = 0; k < 7; k++) begin : g_bit
        assign bit_open[k] = SAR && (cycle == 3'(k)) && CLK && CMP_READY && (CMP_P ^ CMP_N);

        always_latch
            if (TRACK || reset) begin
                bit_set[k]   = 1'b0;
                bit_value[k] = 1'b0;
            end else if (bit_open[k]) begin
                bit_set[k]   = 1'b1;
                bit_value[k] = CMP_P;
            end
    end

    // -----------------------------------------------------------------------
    // Decision deadline, falling edge
    // -----------------------------------------------------------------------
    // A bit still undecided at the fall of its clock is taken as 0: its
    // capacitor is driven down, as the code counts it.  A decision that
    // slow had a small input, so the later bits bring the residue back to
    // about one LSB.  The latch is closed from that edge on, so a late
    // decision cannot change the bit.  L drives no capacitor and is
    // counted 0 by the code already.
    logic [5:0] bit_missed;

    always_ff @(negedge CLK or posedge reset)
        if (reset)
            bit_missed <= '0;
        else if (TRACK)
            bit_missed <= '0;
        else
            for (int k = 0; k < 6; k++)
                if (SAR && cycle == 3'(k) && !bit_set[k]) bit_missed[k] <= 1'b1;

    // R, B4..B0 drive the CDAC; the seventh decision (L) does not
    for (genvar k = 0; k < 6; k++) begin : g_dac
        assign DAC_EN[5-k] = bit_set[k] | bit_missed[k];
        assign DAC_UP[5-k] = bit_value[k];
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
    // Addition-only correction
    // -----------------------------------------------------------------------
    logic [2:0] ones;
    logic [6:0] sar_part;
    logic [9:0] code;
    logic       redundancy_used;

    always_comb begin
        ones = 3'd0;
        for (int j = 1; j <= 7; j++)
            ones = ones + 3'(therm_q[j]);
    end

    assign sar_part = {bit_value[0], bit_value[1], bit_value[2], bit_value[3],
                       bit_value[4], bit_value[5], bit_value[6]};

    assign code = (sign_q ? 10'd448 : 10'd0) + {1'b0, ones, 6'd0} + {3'd0, sar_part};

    always_comb
        if (sign_q && ones == 3'd0)       redundancy_used = (sar_part < 7'd64) || (sar_part > 7'd95);
        else if (!sign_q && ones == 3'd7) redundancy_used = (sar_part < 7'd32) || (sar_part > 7'd63);
        else if (!sign_q && ones == 3'd0) redundancy_used = (sar_part > 7'd95);
        else if (sign_q && ones == 3'd7)  redundancy_used = (sar_part < 7'd32);
        else                              redundancy_used = (sar_part < 7'd32) || (sar_part > 7'd95);

    // -----------------------------------------------------------------------
    // Code capture and redundancy flag
    // -----------------------------------------------------------------------
    // The code is taken on the falling edge that restarts track, ahead of
    // the clear of the bit latches, and registered on the next rising edge.
    logic [9:0] code_q;
    logic       code_valid;
    logic       redundancy_used_q;
    logic       red;
    logic       frame_load;

    assign frame_load = tester && (count == 4'd2);

    always_ff @(negedge CLK or posedge reset)
        if (reset) begin
            code_q            <= 10'd0;
            redundancy_used_q <= 1'b0;
            code_valid        <= 1'b0;
        end else begin
            code_valid <= 1'b0;
            if (last_clock && SAR) begin
                code_q            <= code;
                redundancy_used_q <= redundancy_used;
                code_valid        <= 1'b1;
            end
        end

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            DOUT <= 10'd0;
            DRDY <= 1'b0;
            red  <= 1'b0;
        end else begin
            DRDY <= 1'b0;
            if (code_valid) begin
                DOUT <= code_q;
                DRDY <= 1'b1;
            end
            if (code_valid && redundancy_used_q) red <= 1'b1;
            else if (frame_load)                 red <= 1'b0;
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
