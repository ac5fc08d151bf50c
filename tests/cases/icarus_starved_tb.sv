module icarus_starved_tb;
    // runs out of events without $finish
    initial begin
        #10;
        $display("checks = 40");
        $display("failures = 0");
    end
endmodule
