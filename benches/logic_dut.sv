// flocco_ready with a timescale, as the top module that ngspice's d_cosim runs in Icarus
`timescale 1ns / 1ps

module logic_dut (
    input  logic ck,
    input  logic rst_n,
    output logic gck,
    output logic rdy
);

    flocco_ready ready (.ck(ck), .rst_n(rst_n), .gck(gck), .rdy(rdy));

endmodule
