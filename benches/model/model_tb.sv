// iwavehold model testbench
`timescale 1ns/1ps

module model_tb;

    localparam real HALF_PERIOD_NS = 3.125;
    localparam real SAMPLE_PERIOD_NS = 100.0;
    localparam real COMMON_MODE_V = 0.52;   // the transconductor's vcm at tt

    logic clk = 1'b0;
    logic sequencer_en = 1'bx;
    logic en = 1'b0;
    logic ready;
    logic p1, p1a, p1b, p2, p2a, p2b, dump, hold;
    real vinp = COMMON_MODE_V;
    real vinn = COMMON_MODE_V;
    real vdiff = 0.0;
    real ioutp, ioutn;

    // Run settings
    string out_path = "model_samples.txt";
    string steps_path = "";
    real stop_ns = 1062.5;
    real en_ns = 0.0;
    real sequencer_ns = 9.6;
    real sine_amplitude_v = 0.0;
    real sine_bin = 0.0;
    real sine_count = 4096.0;
    int out_file;

    sequencer control (
        .clk(clk), .en(sequencer_en), .ready(ready),
        .r_p1(p1), .r_p1a(p1a), .r_p1b(p1b),
        .r_p2(p2), .r_p2a(p2a), .r_p2b(p2b),
        .r_dump(dump), .r_hold(hold)
    );

    iwavehold_model dut (
        .vinp(vinp), .vinn(vinn), .en(en),
        .p1(p1), .p1a(p1a), .p1b(p1b), .p2(p2), .p2a(p2a), .p2b(p2b), .dump(dump),
        .ioutp(ioutp), .ioutn(ioutn)
    );

    // Clock edges as the decks' 160 MHz source gives them
    initial begin
        #0.05 clk = 1'b1;
        forever #(HALF_PERIOD_NS) clk = ~clk;
    end

    // Input pins around the common mode
    always @(vdiff) begin
        vinp = COMMON_MODE_V + vdiff / 2.0;
        vinn = COMMON_MODE_V - vdiff / 2.0;
    end

    // Play the steps file: one "time_ns volts" line per level
    task automatic play_steps(input string path);
        int file;
        int count;
        real step_ns;
        real level_v;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("Error: no steps file %s", path);
            $finish(1);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", step_ns, level_v);
            if (count != 2) begin
                $display("Error: steps file %s has a line that is not two numbers", path);
                $finish(1);
            end
            if (step_ns > $realtime)
                #(step_ns - $realtime);
            vdiff = level_v;
        end
        $fclose(file);
    endtask

    // Update a coherent sine on each falling clock edge, away from the phase edges
    always @(negedge clk)
        if (sine_bin > 0.0)
            vdiff = sine_amplitude_v
                * $sin(2.0 * 3.14159265358979 * sine_bin * $realtime / (sine_count * SAMPLE_PERIOD_NS));

    // Record what the next stage takes when p1b falls
    always @(negedge p1b)
        if (en === 1'b1 && dut.p1b_was_high) begin
            #0.001;
            $fdisplay(out_file, "sample %.4f %.12e %.12e", $realtime, dut.input_a, (ioutp - ioutn) / 2.0);
        end

    always @(posedge ready)
        $fdisplay(out_file, "ready %.4f", $realtime);

    initial begin
        void'($value$plusargs("out=%s", out_path));
        void'($value$plusargs("steps=%s", steps_path));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("en_ns=%f", en_ns));
        void'($value$plusargs("sequencer_ns=%f", sequencer_ns));
        void'($value$plusargs("sine_amplitude_v=%f", sine_amplitude_v));
        void'($value$plusargs("sine_bin=%f", sine_bin));
        void'($value$plusargs("sine_count=%f", sine_count));
        out_file = $fopen(out_path, "w");
        if (out_file == 0) begin
            $display("Error: cannot write %s", out_path);
            $finish(1);
        end
        $fdisplay(out_file, "parameters gm_s %.9e memory_gain_error %.9e noise_a_rms %.9e wake_tau_s %.9e",
            dut.gm_s, dut.memory_gain_error, dut.noise_a_rms, dut.wake_tau_s);
    end

    // Enable the blocks, then the sequencer after its first clock
    initial begin
        if (en_ns <= 0.0)
            en = 1'b1;
        #1 sequencer_en = 1'b0;
        fork
            begin
                if (en_ns > 0.0) begin
                    #(en_ns - 1.0);
                    en = 1'b1;
                end
            end
            begin
                #(sequencer_ns - 1.0);
                sequencer_en = 1'b1;
            end
        join
    end

    initial begin
        if (steps_path != "")
            play_steps(steps_path);
    end

    initial begin
        #(stop_ns);
        $fdisplay(out_file, "end %.4f", $realtime);
        $fclose(out_file);
        $finish;
    end

endmodule
