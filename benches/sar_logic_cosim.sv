// sar_logic packed into one input and one output vector for ngspice's d_cosim
`timescale 1ns / 1ps

module sar_logic_cosim (
    input  logic [12:0] inputs,
    output logic [19:0] outputs
);

    sar_logic logic_core (
        .CLK   (inputs[12]),
        .RST_N (inputs[11]),
        .START (inputs[10]),
        .TEST  (inputs[9]),
        .TCODE (inputs[8:1]),
        .DEC   (inputs[0]),
        .SAMPLE(outputs[19]),
        .CMPCLK(outputs[18]),
        .BP_N  (outputs[17:9]),
        .D     (outputs[8:1]),
        .DONE  (outputs[0])
    );

endmodule
