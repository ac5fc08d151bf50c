module icarus_counts_tb;
    initial begin
        #10;
        $display("checks = 40");
        $display("failures = 2");
        $finish;
    end
endmodule
