`timescale 1ps / 1ps

// d_cosim takes each vector leftmost bit first, so the ranges ascend in
// the port order of the SPICE subcircuit.
module pfb_sequencer_cosim (
    input  logic [0:7]  inputs,
    output logic [0:19] outputs
);

    logic [12:0] s_en;
    logic        r_en, p1, ro_en, p2_en, f1_en, f2_en, valid;

    pfb_sequencer sequencer (
        .phi1     (inputs[0]),
        .phi2     (inputs[1]),
        .rst_n    (inputs[2]),
        .test_en  (inputs[3]),
        .test_sel ({inputs[7], inputs[6], inputs[5], inputs[4]}),
        .*
    );

    for (genvar n = 0; n < 13; n++)
        assign outputs[n] = s_en[n];
    assign outputs[13:19] = {r_en, p1, ro_en, p2_en, f1_en, f2_en, valid};

endmodule
