// Logic runner case with two failures
`timescale 1ns/1ps

module logic_case_a;
    initial begin
        $display("logic_case_a: running");
        #1 $display("FAIL first check at 1.000 ns");
        #1 $display("FAIL second check at 2.000 ns");
        $display("failures = 2");
        $display("unknown_outputs = 0");
        $finish;
    end
endmodule
