// ---------------------------------------------------------------------------
// ctrl_cosim.sv   dalia_ctrl as an ngspice d_cosim instance
// ---------------------------------------------------------------------------

// ngspice hands time to Icarus in the top module's unit. Without a
// timescale that unit is one second, and the controller never sees the
// 2 kHz clock.
`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    output logic range,
    output logic valid
);

    dalia_ctrl controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .range_req (range_req),
        .range     (range),
        .valid     (valid)
    );

endmodule
