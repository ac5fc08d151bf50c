`timescale 1ns / 1ps

// The Icarus bridge passes no vector wider than 32 bits, so the 263 outputs
// leave as nine words. The bridge lists a vector's bits from the top down,
// so each output word is bit-reversed and the d_cosim node lists read
// clk rst_n run and unit_on0 .. unit_on254, code0 .. code7 in order.
module loud_logic_cosim (
    input  wire [2:0]  control,
    output wire [31:0] word0,
    output wire [31:0] word1,
    output wire [31:0] word2,
    output wire [31:0] word3,
    output wire [31:0] word4,
    output wire [31:0] word5,
    output wire [31:0] word6,
    output wire [31:0] word7,
    output wire [6:0]  word8
);

    wire [254:0] unit_on;
    wire [7:0]   code;
    wire [262:0] flat = {code, unit_on};
    wire [262:0] reversed;

    loud_logic logic_core (
        .clk    (control[2]),
        .rst_n  (control[1]),
        .run    (control[0]),
        .unit_on(unit_on),
        .code   (code)
    );

    for (genvar i = 0; i < 256; i++) begin : g_full_words
        assign reversed[i] = flat[(i / 32) * 32 + 31 - (i % 32)];
    end

    for (genvar i = 0; i < 7; i++) begin : g_last_word
        assign reversed[256 + i] = flat[256 + 6 - i];
    end

    assign {word8, word7, word6, word5, word4, word3, word2, word1, word0} = reversed;

endmodule
