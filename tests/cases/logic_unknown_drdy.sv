// ---------------------------------------------------------------------------
// logic_unknown_drdy.sv  one unknown DRDY for the reset test
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

// DRDY is a register written on every rising edge, so an unknown forced
// 500 ps after the edge at 82 ns stays until the edge at 86 ns and is seen
// on the falling edge between them only.
module logic_unknown_drdy;

    initial begin
        #82_500;
        force logic_tb.dut.ctrl.DRDY = 1'bx;
        #1;
        release logic_tb.dut.ctrl.DRDY;
    end

endmodule
