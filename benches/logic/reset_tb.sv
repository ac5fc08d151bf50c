`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 100.0;
    localparam real RELEASE = 320.0;         // between the edges at 250 ns and 350 ns
    localparam real SHORT_PULSE = 20.0;
    localparam int  CYCLES = 300;            // the hold, a full ramp and the stop at 255
    localparam int  CASES = 4;

    logic clk = 1'b0;

    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // cases 0 and 1 hold rst_n low from power-up across three edges, cases 2 and 3 pulse it
    // between two edges; run is X only while rst_n is low, then 0 in the even cases and 1 in the odd
    int  unknowns = 0;
    int  checked = 0;
    int  case_unknowns [CASES];
    bit  released = 1'b0;
    int  cycles = 0;

    for (genvar c = 0; c < CASES; c++) begin : g_case
        localparam bit RUN = c % 2;
        localparam bit LONG = c < 2;

        logic         rst_n;
        logic         run;
        logic [254:0] unit_on;
        logic [7:0]   code;

        loud_logic dut (.clk(clk), .rst_n(rst_n), .run(run), .unit_on(unit_on), .code(code));

        initial begin
            case_unknowns[c] = 0;
            if (LONG) begin
                rst_n = 1'b0;
                run = 1'bx;
            end else begin
                rst_n = 1'b1;
                run = RUN;
                #(RELEASE - SHORT_PULSE);
                rst_n = 1'b0;
                run = 1'bx;
            end
            #(RELEASE - $realtime);
            rst_n = 1'b1;
            run = RUN;
        end

        always @(negedge clk)
            if (released && cycles < CYCLES) begin
                for (int k = 0; k < 255; k++)
                    if (unit_on[k] !== 1'b0 && unit_on[k] !== 1'b1)
                        case_unknowns[c]++;
                for (int k = 0; k < 8; k++)
                    if (code[k] !== 1'b0 && code[k] !== 1'b1)
                        case_unknowns[c]++;
                checked += 263;
            end
    end

    initial begin
        #(RELEASE);
        released = 1'b1;
        repeat (CYCLES) begin
            @(negedge clk);
            #1 cycles++;
        end
        for (int c = 0; c < CASES; c++) begin
            $display("case %0d (%0s reset, run %0d after it): %0d unknown output bits", c,
                     c < 2 ? "long" : "short", c % 2, case_unknowns[c]);
            unknowns += case_unknowns[c];
        end
        $display("checked = %0d", checked);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
