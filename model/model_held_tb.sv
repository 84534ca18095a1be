// ---------------------------------------------------------------------------
// model_held_tb.sv  held inputs converted by the channel model
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module model_held_tb;

    localparam real PERIOD_PS = 4000.0;

    real        VIN = 0.0;
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       TEST = 1'b0;
    logic [9:0] DOUT;
    logic       DRDY, TDO, TSYNC;

    logfoldsar_model dut (.*);

    always #(PERIOD_PS / 2) CLK = ~CLK;

    // =======================================================================
    // Inputs, one differential voltage a line
    // =======================================================================
    real    inputs [$];
    string  path;
    integer file, count;
    real    value;

    initial begin
        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "held bench: no +inputs=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "held bench: cannot read %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f\n", value);
            if (count != 1)
                $fatal(1, "held bench: %s holds a line that is not a voltage", path);
            inputs.push_back(value);
        end
        $fclose(file);
        if (inputs.size() == 0)
            $fatal(1, "held bench: %s holds no input", path);
        VIN = inputs[0];
    end

    // =======================================================================
    // One input a conversion
    // =======================================================================
    // The next input is applied 1 ns after track restarts, 7 ns before it
    // is sampled, as on the transistor bench.
    integer tracks = 0;

    always @(posedge dut.TRACK) begin
        if (tracks < inputs.size())
            #1000 VIN = inputs[tracks];
        tracks++;
    end

    integer converted = 0;

    always @(posedge CLK)
        if (DRDY) begin
            $display("code %0d %0d", converted, DOUT);
            converted++;
            if (converted == inputs.size()) $finish;
        end

    initial begin
        #(2.5 * PERIOD_PS) RST_N = 1'b1;
        #(12.0 * PERIOD_PS * (inputs.size() + 4));
        $fatal(1, "held bench: %0d of %0d conversions done", converted, inputs.size());
    end

endmodule
