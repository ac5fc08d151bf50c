module icarus_syntax_error_tb;
    initial begin
        $display("checks = 40")
    end
endmodule
