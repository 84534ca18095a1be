// ---------------------------------------------------------------------------
// model_tone_tb.sv  coherent sine converted by the channel model
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module model_tone_tb;

    localparam real PERIOD_PS = 4000.0;
    localparam real CONVERSION_PS = 10.0 * PERIOD_PS;
    localparam real PI = 3.14159265358979;

    real        VIN = 0.0;
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       TEST = 1'b0;
    logic [9:0] DOUT;
    logic       DRDY, TDO, TSYNC;

    logfoldsar_model dut (.*);

    always #(PERIOD_PS / 2) CLK = ~CLK;

    // =======================================================================
    // Settings
    // =======================================================================
    integer points, cycles, skip;
    real    amplitude_v, step_ps, frequency_hz;
    string  path;
    integer file;

    initial begin
        if (!$value$plusargs("points=%d", points) || !$value$plusargs("cycles=%d", cycles) ||
            !$value$plusargs("amplitude_v=%f", amplitude_v) || !$value$plusargs("step_ps=%f", step_ps) ||
            !$value$plusargs("codes=%s", path))
            $fatal(1, "tone bench: needs +points, +cycles, +amplitude_v, +step_ps and +codes");
        if (!$value$plusargs("skip=%d", skip)) skip = 2;
        if (points < 64 || cycles < 1 || 2 * cycles >= points || step_ps <= 0.0)
            $fatal(1, "tone bench: %0d cycles in %0d points at %g ps steps", cycles, points, step_ps);
        frequency_hz = 1.0e12 * cycles / (points * CONVERSION_PS);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "tone bench: cannot write %s", path);
    end

    // =======================================================================
    // Sine, in steps while the channel tracks
    // =======================================================================
    // The input is only seen while TRACK is high, so the steps stop in
    // between. Each step holds the value of its start.
    always @(posedge dut.TRACK)
        while (dut.TRACK) begin
            VIN = amplitude_v * $sin(2.0 * PI * frequency_hz * 1.0e-12 * $realtime);
            #(step_ps);
        end

    // =======================================================================
    // Codes
    // =======================================================================
    integer converted = 0;

    always @(posedge CLK)
        if (DRDY) begin
            if (converted >= skip)
                $fdisplay(file, "%0d", DOUT);
            converted++;
            if (converted == skip + points) begin
                $fclose(file);
                $display("tone bench: %0d codes of %0d cycles at %.6f MHz", points, cycles,
                         1.0e-6 * frequency_hz);
                $finish;
            end
        end

    initial begin
        #(2.5 * PERIOD_PS) RST_N = 1'b1;
        #(CONVERSION_PS * (points + skip + 4));
        $fatal(1, "tone bench: %0d conversions done", converted);
    end

endmodule
