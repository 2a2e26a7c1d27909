// =============================================================================
// pleolum_ctrl_cosim.sv -- controller packed into d_cosim port vectors
// =============================================================================

`timescale 1ns / 1ns

// ngspice's d_cosim maps one input vector and one output vector, most
// significant bit first, onto the nodes listed on its instance line.
// The 1 ns precision is deliberate: the shim reports an error when ngspice
// steps back by more than one tick, and rejected analog steps near the clock
// edges are a fraction of a nanosecond.
module pleolum_ctrl_cosim (
    input  logic [2:0]  inputs,     // clk pd trip
    output logic [14:0] outputs     // rst pd_a done code[11:0]
);

    pleolum_ctrl controller (
        .clk  (inputs[2]),
        .pd   (inputs[1]),
        .trip (inputs[0]),
        .rst  (outputs[14]),
        .pd_a (outputs[13]),
        .done (outputs[12]),
        .code (outputs[11:0])
    );

endmodule
