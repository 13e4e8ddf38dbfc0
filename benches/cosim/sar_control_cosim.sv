// Packs sar_control into one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

module sar_control_cosim (
    input  logic [3:0]  inputs,    // clk rst_n comp_p comp_n
    output logic [24:0] outputs    // sample comp_clk dac[9:0] code[9:0] valid phase[1:0]
);

    sar_control control (
        .clk      (inputs[3]),
        .rst_n    (inputs[2]),
        .comp_p   (inputs[1]),
        .comp_n   (inputs[0]),
        .sample   (outputs[24]),
        .comp_clk (outputs[23]),
        .dac      (outputs[22:13]),
        .code     (outputs[12:3]),
        .valid    (outputs[2]),
        .phase    (outputs[1:0])
    );

endmodule
