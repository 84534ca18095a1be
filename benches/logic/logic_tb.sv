// ---------------------------------------------------------------------------
// logic_tb.sv  controller around the model, self-checking
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module logic_tb;

    localparam int  HALF_PS       = 2000;
    localparam int  NORMAL_CLOCKS = 10;
    localparam int  TESTER_CLOCKS = 12;
    localparam int  RESET_CLOCKS  = 3;
    localparam int  READY_SAMPLE  = 1900;      // into the high half, 100 ps before the fall
    localparam real LSB_V         = 0.9 / 512.0;

    // =======================================================================
    // Model and clock
    // =======================================================================
    real        vin   = 0.0;
    logic       CLK   = 1'b0;
    logic       RST_N = 1'bx;
    logic       TEST  = 1'b0;
    logic [9:0] DOUT;
    logic       DRDY, TDO, TSYNC;

    logfoldsar_model dut (
        .VIN   (vin),
        .CLK   (CLK),
        .RST_N (RST_N),
        .TEST  (TEST),
        .DOUT  (DOUT),
        .DRDY  (DRDY),
        .TDO   (TDO),
        .TSYNC (TSYNC)
    );

    always #(HALF_PS) CLK = ~CLK;

    // controller outputs, the phases as the clock gating's latches give them
    wire       track  = dut.analog.track_l;
    wire       flash  = dut.analog.flash_l;
    wire       sar    = dut.analog.sar_l;
    wire [5:0] dac_en = dut.ctrl.DAC_EN;
    wire [5:0] dac_up = dut.ctrl.DAC_UP;
    wire [9:0] dout   = dut.ctrl.DOUT;
    wire       drdy   = dut.ctrl.DRDY;
    wire       tdo    = dut.ctrl.TDO;
    wire       tsync  = dut.ctrl.TSYNC;

    // =======================================================================
    // Failures
    // =======================================================================
    integer failures        = 0;
    integer unknown_outputs = 0;
    integer steps_done      = 0;
    string  step_name       = "power-up";

    task automatic expect_value(input string what, input integer seen, input integer wanted);
        if (seen !== wanted) begin
            failures++;
            $display("# FAIL %s: %s at %0t ps, expected %0d, seen %0d",
                     step_name, what, $time, wanted, seen);
        end
    endtask

    task automatic expect_true(input string what, input bit condition);
        if (!condition) begin
            failures++;
            $display("# FAIL %s: %s at %0t ps", step_name, what, $time);
        end
    endtask

    // =======================================================================
    // Unknown outputs
    // =======================================================================
    // Outputs must be known from the second rising edge after RST_N is
    // first asserted, and on every edge after it, mid-conversion resets
    // included.  The reset is asynchronous, so every register clears within
    // a gate delay of RST_N.  An unknown phase or driver enable could close
    // an input switch or drive a plate while the bootstraps charge, and the
    // clock gating acts on them from the first edge.  The two edges only
    // keep a RST_N that falls close to an edge at power-up out of the count.
    logic armed = 1'b0;

    initial begin
        @(negedge RST_N);
        repeat (2) @(posedge CLK);
        armed = 1'b1;
    end

    task automatic expect_known(input string what, input logic [9:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("# UNKNOWN %s at %0t ps: %b", what, $time, value);
        end
    endtask

    // checked just after each edge, so that what the edge made is judged
    always @(CLK) begin
        #1;
        if (armed) begin
            expect_known("TRACK",  10'(track));
            expect_known("FLASH",  10'(flash));
            expect_known("SAR",    10'(sar));
            expect_known("DAC_EN", 10'(dac_en));
            expect_known("DAC_UP", 10'(dac_up));
            expect_known("DOUT",   dout);
            expect_known("DRDY",   10'(drdy));
            expect_known("TDO",    10'(tdo));
            expect_known("TSYNC",  10'(tsync));
        end
    end

    // =======================================================================
    // Outputs move on clock edges only
    // =======================================================================
    // DAC_EN and DAC_UP follow the comparator's ready instead, and reset
    // clears the rest at once.
    always @(track or flash or sar or dout or drdy or tdo or tsync)
        if (armed && RST_N === 1'b1)
            expect_true("a phase or output moved between clock edges", $time % HALF_PS == 0);

    // =======================================================================
    // Zero-delay comparator
    // =======================================================================
    // For the ready with no delay the bench decides in place of the model's
    // comparator, in the time step of the rising edge, against the ideal
    // level of the flash outputs and the controller's bit drivers.  Icarus
    // evaluates the value of a force once, so each decision is forced anew.
    logic zero_delay   = 1'b0;
    real  fast_vin_lsb = 0.0;

    function automatic real dac_level_lsb();
        real level;
        level = dut.analog.SIGN ? 224.0 : -224.0;
        for (int j = 1; j <= 7; j++)
            level += dut.analog.THERM[j] ? 32.0 : -32.0;
        for (int k = 0; k < 6; k++)
            if (dac_en[k]) level += dac_up[k] ? real'(1 << k) : -real'(1 << k);
        return level;
    endfunction

    always @(posedge CLK)
        if (zero_delay && sar === 1'b1) begin
            if (fast_vin_lsb > dac_level_lsb()) begin
                force dut.analog.CMP_P = 1'b1;
                force dut.analog.CMP_N = 1'b0;
            end else begin
                force dut.analog.CMP_P = 1'b0;
                force dut.analog.CMP_N = 1'b1;
            end
            force dut.analog.CMP_READY = 1'b1;
        end

    always @(negedge CLK)
        if (zero_delay) force dut.analog.CMP_READY = 1'b0;

    // =======================================================================
    // Forced analog outputs
    // =======================================================================
    // A forcing is "-" or one of sign:B, thermJ:B (flash comparator J
    // decides B), miss:K (no ready for SAR decision K, 0 for R) and ready:0
    // (the zero-delay comparator for the whole conversion).
    string  force_kind;
    integer force_index;
    integer force_value;

    function automatic integer digit(input byte character);
        return (character >= "0" && character <= "9") ? character - "0" : -1;
    endfunction

    task automatic read_forcing(input string text);
        force_kind  = "-";
        force_index = -1;
        force_value = 0;
        if (text == "-") return;
        if (text.len() == 6 && text.substr(0, 4) == "sign:") begin
            force_kind  = "sign";
            force_value = digit(text[5]);
        end else if (text.len() == 8 && text.substr(0, 4) == "therm" && text.substr(6, 6) == ":") begin
            force_kind  = "therm";
            force_index = digit(text[5]);
            force_value = digit(text[7]);
        end else if (text.len() == 6 && text.substr(0, 4) == "miss:") begin
            force_kind  = "miss";
            force_index = digit(text[5]);
        end else if (text == "ready:0") begin
            force_kind  = "ready";
        end else begin
            $fatal(1, "logic_tb: unknown forcing '%s' in step %s", text, step_name);
        end
        if (force_value < 0 || force_value > 1)
            $fatal(1, "logic_tb: forced value not 0 or 1 in step %s", step_name);
        if (force_kind == "therm" && (force_index < 1 || force_index > 7))
            $fatal(1, "logic_tb: no flash comparator %0d in step %s", force_index, step_name);
        if (force_kind == "miss" && (force_index < 0 || force_index > 6))
            $fatal(1, "logic_tb: no SAR decision %0d in step %s", force_index, step_name);
    endtask

    task automatic force_flash();
        if (force_kind == "sign")
            force dut.analog.SIGN = force_value[0];
        if (force_kind == "therm")
            case (force_index)
                1: force dut.analog.THERM[1] = force_value[0];
                2: force dut.analog.THERM[2] = force_value[0];
                3: force dut.analog.THERM[3] = force_value[0];
                4: force dut.analog.THERM[4] = force_value[0];
                5: force dut.analog.THERM[5] = force_value[0];
                6: force dut.analog.THERM[6] = force_value[0];
                7: force dut.analog.THERM[7] = force_value[0];
            endcase
    endtask

    task automatic release_flash();
        if (force_kind == "sign")
            release dut.analog.SIGN;
        if (force_kind == "therm")
            case (force_index)
                1: release dut.analog.THERM[1];
                2: release dut.analog.THERM[2];
                3: release dut.analog.THERM[3];
                4: release dut.analog.THERM[4];
                5: release dut.analog.THERM[5];
                6: release dut.analog.THERM[6];
                7: release dut.analog.THERM[7];
            endcase
    endtask

    task automatic release_comparator();
        zero_delay = 1'b0;
        release dut.analog.CMP_READY;
        release dut.analog.CMP_P;
        release dut.analog.CMP_N;
    endtask

    // =======================================================================
    // One conversion
    // =======================================================================
    // Each conversion is entered in the middle of the low half before its
    // first rising edge (t0) and left at the same point before the next
    // one.  Half h runs from t0 + 2 h ns, and the phases are judged in its
    // middle, which with the edge monitor above places every edge exactly.
    logic       strobe_due   = 1'b0;   // a code is due at the next t0
    integer     strobe_code  = 0;      // corrected from the analog decisions
    integer     strobe_ideal = 0;      // from the plan
    string      strobe_step  = "";
    logic [9:0] held_dout    = 'x;
    logic       aborted      = 1'b0;

    logic       sign_seen;
    logic [7:1] therm_seen;
    logic [6:0] ready_seen;
    logic [6:0] decision_seen;
    logic [8:0] frame_seen;

    // {TRACK, FLASH, SAR, TSYNC} in half h
    function automatic logic [3:0] expected_phases(input bit tester, input integer h);
        integer clocks;
        clocks = tester ? TESTER_CLOCKS : NORMAL_CLOCKS;
        return {h <= 2 || h == 2 * clocks - 1,
                h == 3 || h == 4,
                !tester && h >= 5 && h <= 2 * clocks - 2,
                tester && (h == 6 || h == 7)};
    endfunction

    task automatic check_strobe(input integer h);
        string what;
        if (h <= 1 && strobe_due) begin
            what = $sformatf("code of %s", strobe_step);
            expect_value("DRDY strobe", drdy, 1);
            expect_value({what, " against the ideal code"}, dout, strobe_ideal);
            expect_value({what, " against the correction of its decisions"}, dout, strobe_code);
            if (h == 1) held_dout = dout;
        end else begin
            expect_value("DRDY", drdy, 0);
            expect_value("DOUT held between strobes", dout, held_dout);
        end
    endtask

    task automatic check_phases(input bit tester, input integer h);
        logic [3:0] wanted;
        wanted = expected_phases(tester, h);
        expect_value($sformatf("TRACK in half %0d", h), track, wanted[3]);
        expect_value($sformatf("FLASH in half %0d", h), flash, wanted[2]);
        expect_value($sformatf("SAR in half %0d", h),   sar,   wanted[1]);
        expect_value($sformatf("TSYNC in half %0d", h), tsync, wanted[0]);
        expect_true("model outputs equal to the controller's",
                    DOUT === dout && DRDY === drdy && TDO === tdo && TSYNC === tsync);
    endtask

    // Bit k (0 for R) drives DAC_EN[5 - k].  It must be off through track
    // and up to its own rising edge, and set from the fall of its clock to
    // the end of the SAR phase, with DAC_UP its decision or 0 if none came.
    task automatic check_drivers(input bit tester, input integer h);
        for (int k = 0; k < 6; k++) begin
            if (tester || h <= 5 + 2 * k || h == 2 * NORMAL_CLOCKS - 1) begin
                expect_value($sformatf("DAC_EN[%0d] off, half %0d", 5 - k, h), dac_en[5 - k], 0);
            end else if (h >= 7 + 2 * k && h <= 2 * NORMAL_CLOCKS - 2) begin
                expect_value($sformatf("DAC_EN[%0d] after its decision, half %0d", 5 - k, h),
                             dac_en[5 - k], 1);
                expect_value($sformatf("DAC_UP[%0d] after its decision, half %0d", 5 - k, h),
                             dac_up[5 - k], ready_seen[k] ? decision_seen[k] : 1'b0);
            end
        end
    endtask

    task automatic wait_until(input longint when);
        if (when < $time) $fatal(1, "logic_tb: schedule went back in time at %0t ps", $time);
        #(when - $time);
    endtask

    // Waits until offset after start, or asserts RST_N at abort_ps if that
    // comes first
    task automatic advance(input longint start, input integer abort_ps, input integer offset);
        if (abort_ps >= 0 && abort_ps < offset) begin
            wait_until(start + abort_ps);
            RST_N = 1'b0;
            aborted = 1'b1;
        end else begin
            wait_until(start + offset);
        end
    endtask

    task automatic convert(input bit tester, input real vin_v, input string forcing,
                           input integer abort_ps);
        longint start;
        integer clocks;
        integer ones;
        integer code;
        bit     forced_flash;

        read_forcing(forcing);
        clocks = tester ? TESTER_CLOCKS : NORMAL_CLOCKS;
        vin = vin_v;
        fast_vin_lsb = vin_v / LSB_V;
        TEST = tester;
        ready_seen = '0;
        decision_seen = '0;
        frame_seen = 'x;
        aborted = 1'b0;

        wait_until($time + HALF_PS / 2);
        start = $time;
        if (force_kind == "ready") begin
            force dut.analog.CMP_READY = 1'b0;
            zero_delay = 1'b1;
        end

        for (int h = 0; h < 2 * clocks; h++) begin
            advance(start, abort_ps, h * HALF_PS + HALF_PS / 2);
            if (aborted) break;

            // stimulus
            if (h == 0) forced_flash = force_kind == "sign" || force_kind == "therm";
            if (h == 0 && forced_flash) force_flash();
            if (force_kind == "miss" && h == 5 + 2 * force_index) force dut.analog.CMP_READY = 1'b0;
            if (force_kind == "miss" && h == 7 + 2 * force_index) release dut.analog.CMP_READY;
            // TEST counts at the start of a conversion only
            if (!tester && h == 9)  TEST = 1'b1;
            if (!tester && h == 15) TEST = 1'b0;
            if (tester && h == 9)   TEST = 1'b0;

            // checks in the middle of the half
            check_phases(tester, h);
            check_drivers(tester, h);
            check_strobe(h);
            if (h == 1) strobe_due = 1'b0;
            if (h == 5) begin
                sign_seen  = dut.analog.SIGN;
                therm_seen = dut.analog.THERM;
            end
            if (tester && h >= 6) begin
                if (h % 2 == 0) frame_seen[(h - 6) / 2] = tdo;
                else expect_value($sformatf("TDO held through frame bit %0d", (h - 6) / 2),
                                  tdo, frame_seen[(h - 6) / 2]);
            end

            // the decision, 100 ps before the fall of its clock
            if (!tester && h >= 6 && h <= 18 && h % 2 == 0) begin
                advance(start, abort_ps, h * HALF_PS + READY_SAMPLE);
                if (aborted) break;
                ready_seen[(h - 6) / 2]    = dut.analog.CMP_READY === 1'b1;
                decision_seen[(h - 6) / 2] = dut.analog.CMP_P === 1'b1;
            end

            if (h == 2 * clocks - 1 && forced_flash) release_flash();
        end
        if (force_kind == "ready") release_comparator();
        if (force_kind == "miss") release dut.analog.CMP_READY;
        if (aborted) begin
            if (forced_flash) release_flash();
            strobe_due = 1'b0;
            return;
        end

        // the code due at the next t0, corrected from what the analog gave
        if (!tester) begin
            ones = 0;
            for (int j = 1; j <= 7; j++) ones += therm_seen[j];
            code = (sign_seen ? 448 : 0) + 64 * ones;
            for (int k = 0; k < 7; k++)
                if (ready_seen[k] && decision_seen[k]) code += 1 << (6 - k);
            strobe_due  = 1'b1;
            strobe_code = code;
            strobe_step = step_name;
        end
    endtask

    // =======================================================================
    // Reset
    // =======================================================================
    // Called with RST_N just asserted.  Reset is held for RESET_CLOCKS and
    // released in a low half; two synchroniser edges follow, track starts on
    // the falling edge after the second, and the conversion on the third.
    function automatic longint next_low_middle(input longint after);
        longint period;
        period = 2 * HALF_PS;
        return ((after + period - HALF_PS / 2 - 1) / period) * period + HALF_PS / 2;
    endfunction

    task automatic hold_reset();
        longint middle;
        middle = next_low_middle($time + 1);
        for (int h = 0; h < 2 * RESET_CLOCKS; h++) begin
            wait_until(middle + h * HALF_PS);
            expect_value("TRACK in reset", track, 0);
            expect_value("FLASH in reset", flash, 0);
            expect_value("SAR in reset",   sar,   0);
            expect_value("DAC_EN in reset", dac_en, 0);
            expect_value("DRDY in reset",  drdy,  0);
            expect_value("TSYNC in reset", tsync, 0);
        end
        wait_until(middle + 2 * RESET_CLOCKS * HALF_PS);
        RST_N = 1'b1;
        for (int h = 0; h < 4; h++) begin
            wait_until($time + HALF_PS);
            expect_value($sformatf("TRACK in half %0d after the release", h), track, h == 3);
            expect_value("FLASH after the release", flash, 0);
            expect_value("SAR after the release",   sar,   0);
            expect_value("DAC_EN after the release", dac_en, 0);
            expect_value("DRDY after the release",  drdy,  0);
            expect_value("TSYNC after the release", tsync, 0);
        end
        strobe_due = 1'b0;
        held_dout  = dout;
    endtask

    // =======================================================================
    // Plan
    // =======================================================================
    // One step a line: KIND NAME VIN_V FORCING WANT, where KIND is convert
    // (WANT the code), tester (WANT the frame SIGN THERM[7:1] RED as nine
    // binary digits), or reset and reset_tester (a conversion of that mode
    // aborted WANT ps after its t0).
    string  plan_path;
    integer plan_file;
    string  line;
    string  kind;
    string  name;
    string  forcing;
    string  want;
    real    vin_v;
    integer fields;
    integer wanted_code;
    logic [8:0] wanted_frame;
    integer abort_ps;

    task automatic check_frame(input logic [8:0] wanted);
        logic [8:0] from_flash;
        from_flash = {1'b0, therm_seen[1], therm_seen[2], therm_seen[3], therm_seen[4],
                      therm_seen[5], therm_seen[6], therm_seen[7], sign_seen};
        for (int i = 0; i < 9; i++)
            expect_value($sformatf("frame bit %0d", i), frame_seen[i], wanted[8 - i]);
        for (int i = 0; i < 8; i++)
            expect_value($sformatf("frame bit %0d against the flash", i), frame_seen[i], from_flash[i]);
    endtask

    initial begin
        if (!$value$plusargs("plan=%s", plan_path)) $fatal(1, "logic_tb: no +plan=FILE");
        plan_file = $fopen(plan_path, "r");
        if (plan_file == 0) $fatal(1, "logic_tb: cannot open %s", plan_path);

        // power-up with every register unknown
        #(HALF_PS / 4);
        RST_N = 1'b0;
        hold_reset();

        while ($fgets(line, plan_file)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            fields = $sscanf(line, "%s %s %f %s %s", kind, name, vin_v, forcing, want);
            if (fields != 5) $fatal(1, "logic_tb: garbled plan line: %s", line);
            step_name = name;

            if (kind == "convert") begin
                if ($sscanf(want, "%d", wanted_code) != 1)
                    $fatal(1, "logic_tb: no code in plan line: %s", line);
                convert(1'b0, vin_v, forcing, -1);
                strobe_ideal = wanted_code;
            end else if (kind == "tester") begin
                if (want.len() != 9 || $sscanf(want, "%b", wanted_frame) != 1)
                    $fatal(1, "logic_tb: no frame in plan line: %s", line);
                for (int i = 0; i < 9; i++)
                    if (want[i] != "0" && want[i] != "1")
                        $fatal(1, "logic_tb: no frame in plan line: %s", line);
                convert(1'b1, vin_v, forcing, -1);
                check_frame(wanted_frame);
            end else if (kind == "reset" || kind == "reset_tester") begin
                if ($sscanf(want, "%d", abort_ps) != 1 || abort_ps < 0)
                    $fatal(1, "logic_tb: no reset time in plan line: %s", line);
                convert(kind == "reset_tester", vin_v, forcing, abort_ps);
                if (!aborted) $fatal(1, "logic_tb: reset time past the conversion: %s", line);
                hold_reset();
            end else begin
                $fatal(1, "logic_tb: unknown step kind '%s'", kind);
            end
            steps_done++;
        end
        $fclose(plan_file);

        // strobe of the last conversion
        step_name = "end of plan";
        TEST = 1'b0;
        wait_until($time + HALF_PS / 2);
        for (int h = 0; h < 4; h++) begin
            wait_until($time + HALF_PS / 2);
            check_strobe(h);
            if (h == 1) strobe_due = 1'b0;
            wait_until($time + HALF_PS / 2);
        end

        $display("steps = %0d", steps_done);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // hang guard, a count of clocks
    initial begin
        repeat (2_000_000) @(posedge CLK);
        $fatal(1, "logic_tb: the plan did not finish in 2,000,000 clocks");
    end

endmodule
