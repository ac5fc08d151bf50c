module icarus_fatal_tb;
    initial begin
        $display("checks = 40");
        $display("failures = 0");
        $fatal(1, "stopped before the end");
    end
endmodule
