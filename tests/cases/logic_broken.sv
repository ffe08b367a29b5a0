// Logic runner case that does not compile
`timescale 1ns/1ps

module logic_broken;
    initial begin
        $display("failures = 0")
    end
endmodule
