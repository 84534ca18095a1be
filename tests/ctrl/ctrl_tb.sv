// ---------------------------------------------------------------------------
// ctrl_tb.sv  controller unit testbench with an ideal converter around it
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module ctrl_tb;

    // -----------------------------------------------------------------------
    // Settings from plusargs
    // -----------------------------------------------------------------------
    integer ready_delay_ps;
    integer failures;
    integer checks;
    string  miss;             // "", "never" or "late"
    integer late_ps;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       TEST = 1'b0;
    logic       SIGN = 1'b0;
    logic [7:1] THERM = '0;
    logic       CMP_P = 1'b0;
    logic       CMP_N = 1'b0;
    logic       CMP_READY = 1'b0;
    logic       TRACK, FLASH, SAR, DRDY, TDO, TSYNC;
    logic [5:0] DAC_EN, DAC_UP;
    logic [9:0] DOUT;

    logfoldsar_ctrl dut (.*);

    always #2000 CLK = ~CLK;

    // -----------------------------------------------------------------------
    // Ideal flash and comparator
    // -----------------------------------------------------------------------
    real vin_lsb;
    integer force_sign;       // -1 none, else the sign to present
    integer force_therm_off;  // 0 none, else the comparator j forced to 0

    function automatic real dac_lsb();
        real value;
        value = SIGN ? 224.0 : -224.0;
        for (int j = 1; j <= 7; j++) value += THERM[j] ? 32.0 : -32.0;
        for (int k = 0; k < 6; k++)
            if (DAC_EN[k]) value += DAC_UP[k] ? real'(1 << k) : -real'(1 << k);
        return value;
    endfunction

    // clock gating: phase latches open while CLK is low
    logic track_l = 1'b0, flash_l = 1'b0, sar_l = 1'b0;

    always @(CLK, TRACK, FLASH, SAR)
        if (!CLK) {track_l, flash_l, sar_l} = {TRACK, FLASH, SAR};

    // flash fires on the rising edge of the flash clock and holds until track
    always @(posedge CLK)
        if (flash_l) begin
            SIGN = (force_sign >= 0) ? force_sign[0] : (vin_lsb > 0.0);
            for (int j = 1; j <= 7; j++)
                THERM[j] = SIGN ? (vin_lsb > 64.0 * j - 32.0) : (vin_lsb > -(64.0 * j - 32.0));
            if (force_therm_off > 0) THERM[force_therm_off] = 1'b0;
        end

    always @(posedge track_l) begin
        SIGN  = 1'b0;
        THERM = '0;
    end

    // SAR comparator: decides on the rising edge, resets while CLK is low.
    // In a missed cycle its ready never rises, or rises late_ps after the
    // fall of the clock, for 100 ps.
    integer decision;
    integer missed_bit;       // -1 none, else the decision that misses

    always @(posedge CLK)
        if (!sar_l) begin
            decision = 0;
        end else if (decision == missed_bit) begin
            decision++;
            @(negedge CLK);
            if (miss == "late") begin
                #(late_ps);
                CMP_P     = vin_lsb > dac_lsb();
                CMP_N     = ~CMP_P;
                CMP_READY = 1'b1;
                #100;
                CMP_READY = 1'b0;
            end
            #500;
            if (missed_bit < 6) begin
                check($sformatf("DAC_EN of missed bit %0d", missed_bit), DAC_EN[5-missed_bit], 1);
                check($sformatf("DAC_UP of missed bit %0d", missed_bit), DAC_UP[5-missed_bit], 0);
            end
        end else begin
            decision++;
            if (ready_delay_ps > 0) #(ready_delay_ps);
            CMP_P     = vin_lsb > dac_lsb();
            CMP_N     = ~CMP_P;
            CMP_READY = 1'b1;
        end

    always @(negedge CLK) CMP_READY = 1'b0;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    task automatic check(input string what, input integer got, input integer want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    function automatic integer ideal_code(input real v);
        integer c;
        c = $floor(v) + 512;
        if (c < 0) c = 0;
        if (c > 1023) c = 1023;
        return c;
    endfunction

    // Code of the ideal converter when decision k (0 for R) is taken as 0
    function automatic integer code_with_default(input real v, input integer k);
        logic   s, b;
        integer ones, part;
        real    dac;
        s = v > 0.0;
        dac = s ? 224.0 : -224.0;
        ones = 0;
        for (int j = 1; j <= 7; j++) begin
            b = s ? (v > 64.0 * j - 32.0) : (v > -(64.0 * j - 32.0));
            ones += b;
            dac += b ? 32.0 : -32.0;
        end
        part = 0;
        for (int i = 0; i < 7; i++) begin
            b = (i == k) ? 1'b0 : (v > dac);
            part += b << (6 - i);
            if (i < 6) dac += b ? real'(1 << (5 - i)) : -real'(1 << (5 - i));
        end
        return (s ? 448 : 0) + 64 * ones + part;
    endfunction

    task automatic convert(input real v, output integer code);
        vin_lsb = v;
        @(posedge DRDY);
        code = DOUT;
    endtask

    task automatic tester_frame(output logic [8:0] bits);
        @(posedge TSYNC);
        for (int i = 8; i >= 0; i--) begin
            @(negedge CLK);
            bits[i] = TDO;
            if (i == 8 && TSYNC !== 1'b1) begin
                failures++;
                $display("FAIL TSYNC not with the first bit");
            end
        end
    endtask

    integer code;
    logic [8:0] frame;
    real v;

    // R and B2 missed, with the true bit 1 and 0, and R near its threshold
    real    MISSED_VIN [6] = '{20.3, -20.3, 0.3, -0.3, 29.3, -45.7};
    integer MISSED_BIT [6] = '{0,    0,     0,   0,    3,    3};

    initial begin
        failures = 0;
        checks = 0;
        force_sign = -1;
        force_therm_off = 0;
        vin_lsb = 0.0;
        missed_bit = -1;
        if (!$value$plusargs("ready_delay_ps=%d", ready_delay_ps)) ready_delay_ps = 700;
        if (!$value$plusargs("miss=%s", miss)) miss = "";
        if (!$value$plusargs("late_ps=%d", late_ps)) late_ps = 50;

        if (miss != "") begin
            #5000;
            RST_N = 1'b1;
            convert(0.0, code);

            for (int i = 0; i < 6; i++) begin
                missed_bit = MISSED_BIT[i];
                convert(MISSED_VIN[i], code);
                missed_bit = -1;
                check($sformatf("code at %0.2f LSB with decision %0d %s", MISSED_VIN[i], MISSED_BIT[i], miss),
                      code, code_with_default(MISSED_VIN[i], MISSED_BIT[i]));
            end
            check("code error at +0.3 LSB with R missed", code_with_default(0.3, 0) - ideal_code(0.3), -1);

            // next conversion is back to normal
            convert(20.3, code);
            check("code at 20.30 LSB after the missed decisions", code, ideal_code(20.3));

            $display("ctrl_tb miss=%s late_ps=%0d: %0d checks, %0d failures", miss, late_ps, checks, failures);
            $display("FAILURES = %0d", failures);
            $finish;
        end

        // reset: every output known
        #5000;
        check("outputs known in reset", ^{TRACK, FLASH, SAR, DAC_EN, DAC_UP, DOUT, DRDY, TDO, TSYNC} === 1'bx, 0);
        RST_N = 1'b1;

        // sweep of held inputs
        for (v = -515.3; v < 515.0; v += 7.37) begin
            convert(v, code);
            check($sformatf("code at %0.2f LSB", v), code, ideal_code(v));
        end

        // ends of the range keep RED clear
        convert(-511.6, code);
        check("code at -FS", code, 0);
        convert(511.6, code);
        check("code at +FS", code, 1023);
        convert(500.2, code);
        check("code at +500 LSB", code, 1012);
        TEST = 1'b1;
        tester_frame(frame);
        TEST = 1'b0;
        check("RED after -FS, +FS and +500 LSB", frame[0], 0);
        check("sign in frame at +500 LSB", frame[8], 1);
        check("thermometer in frame at +500 LSB", frame[7:1], 7'h7f);

        // forced sign error is corrected and flagged
        force_sign = 1;
        convert(-10.4, code);
        force_sign = -1;
        check("code at -10.4 LSB with a wrong sign", code, ideal_code(-10.4));
        TEST = 1'b1;
        tester_frame(frame);
        check("RED after a wrong sign", frame[0], 1);
        tester_frame(frame);
        TEST = 1'b0;
        check("RED cleared once shifted out", frame[0], 0);

        // forced thermometer error is corrected and flagged
        force_therm_off = 1;
        convert(60.3, code);
        force_therm_off = 0;
        check("code at 60.3 LSB with c1 missed", code, ideal_code(60.3));
        TEST = 1'b1;
        tester_frame(frame);
        TEST = 1'b0;
        check("RED after a missed c1", frame[0], 1);

        // reset clears RED
        force_sign = 0;
        convert(20.2, code);
        force_sign = -1;
        RST_N = 1'b0;
        #9000;
        RST_N = 1'b1;
        TEST = 1'b1;
        tester_frame(frame);
        TEST = 1'b0;
        check("RED cleared by reset", frame[0], 0);

        $display("ctrl_tb ready_delay_ps=%0d: %0d checks, %0d failures", ready_delay_ps, checks, failures);
        $display("FAILURES = %0d", failures);
        $finish;
    end

    initial begin
        #50_000_000;
        $display("FAIL time-out");
        $display("FAILURES = 1");
        $finish;
    end

endmodule
