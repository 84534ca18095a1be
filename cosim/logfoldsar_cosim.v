// ---------------------------------------------------------------------------
// logfoldsar_cosim.v  controller with one input and one output vector
// ---------------------------------------------------------------------------
// vlnggen orders the ports of a co-simulated top by its own rule, so the
// controller's ports are packed into one vector each way.

module logfoldsar_cosim (
    input  wire [13:0] din,
    output wire [27:0] dout
);

    // Bit 13 of din and bit 27 of dout are the first pins of the d_cosim
    // instance, so the vectors list the ports in their natural order.
    logfoldsar_ctrl ctrl (
        .CLK       (din[13]),
        .RST_N     (din[12]),
        .TEST      (din[11]),
        .SIGN      (din[10]),
        .THERM     (din[9:3]),
        .CMP_P     (din[2]),
        .CMP_N     (din[1]),
        .CMP_READY (din[0]),
        .TRACK     (dout[27]),
        .FLASH     (dout[26]),
        .SAR       (dout[25]),
        .DAC_EN    (dout[24:19]),
        .DAC_UP    (dout[18:13]),
        .DOUT      (dout[12:3]),
        .DRDY      (dout[2]),
        .TDO       (dout[1]),
        .TSYNC     (dout[0])
    );

endmodule
