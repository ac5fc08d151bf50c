// stands in for loud_logic: code[0] is always X, unit_on[254] floats while run is high
module loud_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         run,
    output logic [254:0] unit_on,
    output logic [7:0]   code
);
    assign unit_on = {run ? 1'bz : 1'b0, 254'd0};
    assign code = {7'd0, 1'bx};
endmodule
