// Sequencer and model reset test
`timescale 1ns/1ps

module logic_reset_tb;

    localparam real HALF_PERIOD = 3.125;
    localparam int UNKNOWN_CYCLES = 8;
    localparam int RESET_EDGES = 64;
    localparam int WAKE_EDGES = 320;
    localparam int RUN_EDGES = 2 * (WAKE_EDGES + 32);
    localparam int EDGE_LIMIT = 1000;
    localparam real COMMON_MODE = 0.35;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic ready;
    logic r_p1, r_p1a, r_p1b, r_p2, r_p2a, r_p2b, r_dump, r_hold;
    real vinp = COMMON_MODE + 0.1;
    real vinn = COMMON_MODE - 0.1;
    real ioutp, ioutn;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int clock_edges = 0;

    logic [8:0] outputs;

    sequencer dut (
        .clk(clk), .en(en), .ready(ready),
        .r_p1(r_p1), .r_p1a(r_p1a), .r_p1b(r_p1b),
        .r_p2(r_p2), .r_p2a(r_p2a), .r_p2b(r_p2b),
        .r_dump(r_dump), .r_hold(r_hold)
    );

    iwavehold_model model (
        .vinp(vinp), .vinn(vinn), .en(en),
        .p1(r_p1), .p1a(r_p1a), .p1b(r_p1b),
        .p2(r_p2), .p2a(r_p2a), .p2b(r_p2b), .dump(r_dump),
        .ioutp(ioutp), .ioutn(ioutn)
    );

    assign outputs = {ready, r_p1, r_p1a, r_p1b, r_p2, r_p2a, r_p2b, r_dump, r_hold};

    // Run the clock and stop a hung test by a count of edges
    always #(HALF_PERIOD) clk = ~clk;

    always @(posedge clk) begin
        clock_edges++;
        if (clock_edges > EDGE_LIMIT) begin
            $display("logic_reset_tb: time-out after %0d clock edges", clock_edges);
            $fatal(1, "time-out");
        end
    end

    function automatic string output_name(input int index);
        case (index)
            8:       return "ready";
            7:       return "p1";
            6:       return "p1a";
            5:       return "p1b";
            4:       return "p2";
            3:       return "p2a";
            2:       return "p2b";
            1:       return "dump";
            default: return "hold";
        endcase
    endfunction

    function automatic bit unknown_real(input real value);
        return value != value || value > 1.0e30 || value < -1.0e30;
    endfunction

    task automatic progress(input string message);
        $display("logic_reset_tb: %s", message);
    endtask

    task automatic check(input string name, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0.3f ns (outputs %b)", name, $realtime, outputs);
        end
    endtask

    // Count every unknown output, each one a failure
    task automatic check_known(input string where);
        for (int i = 0; i < 9; i++)
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("UNKNOWN %s at %s, %0.3f ns", output_name(i), where, $realtime);
            end
        if (unknown_real(ioutp)) begin
            unknown_outputs++;
            $display("UNKNOWN ioutp at %s, %0.3f ns", where, $realtime);
        end
        if (unknown_real(ioutn)) begin
            unknown_outputs++;
            $display("UNKNOWN ioutn at %s, %0.3f ns", where, $realtime);
        end
        check({"known outputs at ", where},
              !$isunknown(outputs) && !unknown_real(ioutp) && !unknown_real(ioutn));
    endtask

    task automatic check_reset(input string where);
        check_known(where);
        check({"outputs low at ", where}, outputs === 9'b0);
    endtask

    // Check after both clock edges for a while
    task automatic hold_reset(input string name);
        for (int i = 0; i < RESET_EDGES; i++) begin
            @(clk);
            #0.1 check_reset($sformatf("%s, clock edge %0d", name, i + 1));
        end
    endtask

    initial begin
        progress($sformatf("en unknown for %0d clock cycles", UNKNOWN_CYCLES));
        repeat (UNKNOWN_CYCLES) @(negedge clk);

        progress("en low with the clock running");
        en = 1'b0;
        #0.1 check_reset("en low");
        hold_reset("reset");

        progress($sformatf("en high for %0d clock edges", RUN_EDGES));
        @(negedge clk);
        #0.5 en = 1'b1;
        for (int i = 0; i < RUN_EDGES; i++) begin
            @(clk);
            #0.1 check_known($sformatf("run, clock edge %0d", i + 1));
        end
        check("ready high after the wake", ready === 1'b1);

        progress("en low while p1b is high");
        for (int i = 0; i < 16 && r_p1b !== 1'b1; i++)
            @(posedge clk);
        check("p1b high before power-down", r_p1b === 1'b1);
        @(negedge clk);
        #0.5 en = 1'b0;
        #0.1 check_reset("power-down");
        hold_reset("power-down");

        progress($sformatf("%0d checks, %0d failed, %0d unknown outputs", checks, failures, unknown_outputs));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
