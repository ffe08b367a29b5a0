// iwavehold real-number model
`timescale 1ns/1ps

module iwavehold_model (
    input  real  vinp,     // V, at the pin (after the mixer's 1 kOhm)
    input  real  vinn,     // V
    input  logic en,
    input  logic p1, p1a, p1b, p2, p2a, p2b, dump,   // phases from the sequencer
    output real  ioutp,    // A, into the next stage
    output real  ioutn     // A
);

    // Currents are signal currents, half the difference of the two sides
    // (ioutp = +i, ioutn = -i). The defaults are the block fits at tt
    // (extracted delay cell); every one can be set at run time as +NAME=VALUE.

    // Transconductor, at the common mode of its own reference vcm
    real gm_s              = 76.04e-6;    // A/V, signal current per volt of vinp - vinn
    real gm_offset_a       = 0.0;         // A, signal current at zero input
    real gm_a2_per_a       = -1.2e-8;     // 1/A, i = x + a2 x^2 + a3 x^3 with x = gm_s (vinp - vinn)
    real gm_a3_per_a2      = -1.288e6;    // 1/A^2

    // One memory step (memory A, then memory B, apply the same)
    real memory_gain_error = -1.616e-3;   // y = (1 + e) x + offset + a2 x^2 + a3 x^3
    real memory_offset_a   = -42.6e-9;    // A
    real memory_a2_per_a   = 61.3;        // 1/A
    real memory_a3_per_a2  = 0.508e6;     // 1/A^2

    // Sampled noise, an estimate from .noise
    real noise_a_rms       = 46.4e-9;     // A, signal current added at each memory step
    integer noise_seed     = 1;

    // Wake
    real wake_tau_s        = 118.3e-9;    // s, bias and rail settling after en rises

    real input_a;                        // transconductor output, A
    real memory_a;                       // A, stored by memory A
    real memory_b;                       // A, stored by memory B
    real output_a;                       // A, driven into the next stage
    realtime en_time;                    // ns
    logic p1b_was_high = 1'b0;
    logic p2b_was_high = 1'b0;
    integer seed;

    // Read the overrides
    initial begin
        void'($value$plusargs("gm_s=%f", gm_s));
        void'($value$plusargs("gm_offset_a=%f", gm_offset_a));
        void'($value$plusargs("gm_a2_per_a=%f", gm_a2_per_a));
        void'($value$plusargs("gm_a3_per_a2=%f", gm_a3_per_a2));
        void'($value$plusargs("memory_gain_error=%f", memory_gain_error));
        void'($value$plusargs("memory_offset_a=%f", memory_offset_a));
        void'($value$plusargs("memory_a2_per_a=%f", memory_a2_per_a));
        void'($value$plusargs("memory_a3_per_a2=%f", memory_a3_per_a2));
        void'($value$plusargs("noise_a_rms=%f", noise_a_rms));
        void'($value$plusargs("noise_seed=%d", noise_seed));
        void'($value$plusargs("wake_tau_s=%f", wake_tau_s));
        seed = noise_seed;
        memory_a = 0.0;
        memory_b = 0.0;
        output_a = 0.0;
    end

    function automatic real memory_step(input real x);
        return (1.0 + memory_gain_error) * x + memory_offset_a
            + memory_a2_per_a * x * x + memory_a3_per_a2 * x * x * x;
    endfunction

    // Share of the final scale reached at a time after en rose
    function automatic real settled(input realtime t);
        return 1.0 - $exp(-(t - en_time) * 1e-9 / wake_tau_s);
    endfunction

    // Draw one sample of the noise current
    // $dist_normal gives whole numbers, so draw at a million times the rms.
    function automatic real noise_sample();
        return noise_a_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Transconductor
    always @* begin
        real x;
        x = gm_s * (vinp - vinn);
        input_a = x + gm_offset_a + gm_a2_per_a * x * x + gm_a3_per_a2 * x * x * x;
    end

    // Time the wake from the rise of en
    // An en already high at time zero starts from the operating point, as
    // the function benches do, so the blocks count as settled.
    always @(posedge en)
        en_time = ($realtime > 0) ? $realtime : -1.0e12;

    // Clear both memories in power-down
    always @(negedge en) begin
        memory_a = 0.0;
        memory_b = 0.0;
    end

    // Phase edges: memory A takes the input when p1b falls (end of its fine
    // phase), memory B copies memory A when p2b falls, and memory B drives
    // the output while p1 is high, so the output in p1 of one period is the
    // input sampled one period earlier.
    // A fall counts only from a known high level, because the phases leave
    // the unknown state of the sequencer's reset by a fall as well.
    always @(negedge p1b)
        if (en === 1'b1 && p1b_was_high)
            memory_a = settled($realtime) * memory_step(input_a) + noise_sample();

    always @(negedge p2b)
        if (en === 1'b1 && p2b_was_high)
            memory_b = memory_step(memory_a) + noise_sample();

    always @(p1b) p1b_was_high <= (p1b === 1'b1);
    always @(p2b) p2b_was_high <= (p2b === 1'b1);

    // Drive the output in p1 and hold it outside p1
    always @(p1 or memory_b or en)
        if (en !== 1'b1)
            output_a = 0.0;
        else if (p1 === 1'b1)
            output_a = memory_b;

    assign ioutp = output_a;
    assign ioutn = -output_a;

endmodule
