// iwavehold phase sequencer
`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic en,
    output logic ready,
    output logic r_p1,
    output logic r_p1a,
    output logic r_p1b,
    output logic r_p2,
    output logic r_p2a,
    output logic r_p2b,
    output logic r_dump,
    output logic r_hold
);

    // The counter idles at cycle 7 so that the 320th edge after en starts
    // cycle 7 again, the edge on which the load takes its first valid sample.
    localparam logic [3:0] IDLE_CYCLE = 4'd7;
    localparam logic [3:0] COUNT_CYCLE = 4'd6;
    localparam logic [4:0] WAKE_PERIODS = 5'd20;

    logic       gclk;
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       wake_enable;
    logic       wake_enable_latched;
    logic       wake_clk;
    logic [4:0] periods;

    // Gate the clock at the pin
    assign gclk = clk & en;

    // Count cycles
    assign next_cycle = cycle + 4'd1;

    always_ff @(posedge gclk or negedge en) begin
        if (!en)
            cycle <= IDLE_CYCLE;
        else
            cycle <= next_cycle;
    end

    // Register the phases for the coming cycle
    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            r_p1   <= 1'b0;
            r_p1a  <= 1'b0;
            r_p1b  <= 1'b0;
            r_p2   <= 1'b0;
            r_p2a  <= 1'b0;
            r_p2b  <= 1'b0;
            r_dump <= 1'b0;
            r_hold <= 1'b0;
        end else begin
            r_p1   <= next_cycle >= 4'd1 && next_cycle <= 4'd7;
            r_p1a  <= next_cycle >= 4'd1 && next_cycle <= 4'd3;
            r_p1b  <= next_cycle == 4'd5 || next_cycle == 4'd6;
            r_p2   <= next_cycle >= 4'd9;
            r_p2a  <= next_cycle >= 4'd9 && next_cycle <= 4'd11;
            r_p2b  <= next_cycle == 4'd13 || next_cycle == 4'd14;
            r_dump <= next_cycle == 4'd0 || next_cycle >= 4'd8;
            r_hold <= next_cycle == 4'd4 || next_cycle == 4'd7;
        end
    end

    // Gate the wake counter clock
    // The latch is transparent while gclk is low, so wake_clk gets one clean
    // pulse a period (the edge that starts cycle 7) and none once ready is
    // high. It needs no reset because gclk stays low while en is low.
    assign wake_enable = !ready && cycle == COUNT_CYCLE;

`ifdef SYNTHESIS
    // Synthesis takes the kit's clock-gating cell, the same latch and AND,
    // so that the gate is timed as one and sits behind gclk. At the clk pin
    // it would draw current on every edge while en is low.
    sky130_fd_sc_hd__dlclkp_1 wake_gate (
        .CLK(gclk),
        .GATE(wake_enable),
        .GCLK(wake_clk)
    );
`else
    always_latch begin
        if (!gclk)
            wake_enable_latched = wake_enable;
    end

    assign wake_clk = gclk & wake_enable_latched;
`endif

    // Count periods to ready
    always_ff @(posedge wake_clk or negedge en) begin
        if (!en) begin
            periods <= 5'd0;
            ready   <= 1'b0;
        end else begin
            periods <= periods + 5'd1;
            if (periods == WAKE_PERIODS - 5'd1)
                ready <= 1'b1;
        end
    end

endmodule
