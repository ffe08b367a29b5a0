// Logic runner case with one failure and three unknown outputs
`timescale 1ns/1ps

module logic_case_b;
    initial begin
        $display("logic_case_b: running");
        #1 $display("FAIL known outputs at 1.000 ns");
        $display("UNKNOWN ready at reset, 1.000 ns");
        $display("UNKNOWN p1 at reset, 1.000 ns");
        $display("UNKNOWN ioutp at reset, 1.000 ns");
        $display("failures = 1");
        $display("unknown_outputs = 3");
        $finish;
    end
endmodule
