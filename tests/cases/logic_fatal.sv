// Logic runner case that stops on a time-out
`timescale 1ns/1ps

module logic_fatal;
    initial begin
        $display("logic_fatal: time-out after 2001 clock edges");
        $fatal(1, "time-out");
    end
endmodule
