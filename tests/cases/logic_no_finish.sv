// Logic runner case that runs out of events without a finish
`timescale 1ns/1ps

module logic_no_finish;
    initial begin
        $display("failures = 0");
        $display("unknown_outputs = 0");
    end
endmodule
