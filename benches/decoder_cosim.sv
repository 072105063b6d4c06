// Gibrot decoder for co-simulation

`timescale 1ns / 1ps

// The co-simulation bridge maps one input vector and one output vector, most
// significant bit first, so the decoder's ports are gathered into two buses.
// sdo stays inside: its edges during a load would only cut the analog steps.
module decoder_cosim (
    input  logic [8:0]  commands,  // clk, rst_n, phase[3:0], strobe, load, sdi
    output logic [17:0] levels     // ic[4:0], qc[4:0], ineg, qneg, vi[2:0], vq[2:0]
);

    decoder dut (
        .clk   (commands[8]),
        .rst_n (commands[7]),
        .phase (commands[6:3]),
        .strobe(commands[2]),
        .load  (commands[1]),
        .sdi   (commands[0]),
        .sdo   (),
        .ic    (levels[17:13]),
        .qc    (levels[12:8]),
        .ineg  (levels[7]),
        .qneg  (levels[6]),
        .vi    (levels[5:3]),
        .vq    (levels[2:0])
    );

endmodule
