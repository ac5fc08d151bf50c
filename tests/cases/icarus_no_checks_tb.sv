module icarus_no_checks_tb;
    initial begin
        $display("checks = 0");
        $display("failures = 0");
        $finish;
    end
endmodule
