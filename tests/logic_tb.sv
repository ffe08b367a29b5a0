// Sequencer and model logic testbench
`timescale 1ns/1ps

module logic_tb;

    localparam real HALF_PERIOD = 3.125;
    localparam int CYCLES = 16;
    localparam int WAKE_EDGES = 320;
    localparam int FIRST_PERIODS = 24;
    localparam int SECOND_PERIODS = 8;
    localparam int SLEEP_EDGES = 160;
    localparam int EDGE_LIMIT = 2000;
    localparam int LEVEL_COUNT = 128;
    localparam int SAMPLE_LIMIT = 128;
    localparam int DRAW_LIMIT = 32;
    localparam int SEED = 4099;

    localparam real COMMON_MODE = 0.35;
    localparam real FULL_SCALE = 30.0e-6;
    localparam real FULL_SCALE_VOLTS = 0.4;
    localparam real NOMINAL_GM = 75.0e-6;

    // The tolerance is the typical-corner bound of the specification's delay
    // row (1 % of full scale, 0.3 uA on one side), because the model's
    // defaults come from a typical run. That row compares the output with
    // the transconductor's own current, which this bench cannot see, so the
    // transconductance and offset come from a straight-line fit over every
    // judged sample. The fit must stay within 20 % of 75 uS and its offset
    // within 10 % of full scale, so a dead, inverted or halved path fails.
    localparam real TOLERANCE = 0.01 * FULL_SCALE;
    localparam real GM_SPREAD = 0.2;
    localparam real OFFSET_LIMIT = 0.1 * FULL_SCALE;

    // Keep consecutive levels apart, so that a sample taken one period
    // early or late misses by far more than the tolerance.
    localparam real LEVEL_SPAN = 0.9;
    localparam real LEVEL_STEP = 0.2;

    localparam int P1 = 7, P1A = 6, P1B = 5, P2 = 4, P2A = 3, P2B = 2, DUMP = 1, HOLD = 0;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic ready;
    logic r_p1, r_p1a, r_p1b, r_p2, r_p2a, r_p2b, r_dump, r_hold;
    real vinp = COMMON_MODE;
    real vinn = COMMON_MODE;
    real ioutp, ioutn;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int clock_edges = 0;
    int edges = 0;
    int wake_count = 0;
    int ready_edge = -1;
    int expected_pairs = 0;
    realtime en_time;
    realtime ready_time;
    realtime rise_time = 0;

    real levels [0:LEVEL_COUNT-1];
    int level_index = 0;

    int sample_count = 0;
    int sample_edge [0:SAMPLE_LIMIT-1];
    int sample_wake [0:SAMPLE_LIMIT-1];
    real sample_input [0:SAMPLE_LIMIT-1];
    real sample_output [0:SAMPLE_LIMIT-1];

    logic [7:0] phases;
    logic [7:0] previous;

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

    assign phases = {r_p1, r_p1a, r_p1b, r_p2, r_p2a, r_p2b, r_dump, r_hold};

    // Run the clock and stop a hung bench by a count of edges
    always #(HALF_PERIOD) clk = ~clk;

    always @(posedge clk) begin
        clock_edges++;
        if (clock_edges > EDGE_LIMIT) begin
            $display("logic_tb: time-out after %0d clock edges", clock_edges);
            $fatal(1, "time-out");
        end
    end

    function automatic logic [7:0] phase_table(input int cycle);
        logic [7:0] row;
        row[P1]   = cycle >= 1 && cycle <= 7;
        row[P1A]  = cycle >= 1 && cycle <= 3;
        row[P1B]  = cycle == 5 || cycle == 6;
        row[P2]   = cycle >= 9;
        row[P2A]  = cycle >= 9 && cycle <= 11;
        row[P2B]  = cycle == 13 || cycle == 14;
        row[DUMP] = cycle == 0 || cycle >= 8;
        row[HOLD] = cycle == 4 || cycle == 7;
        return row;
    endfunction

    function automatic string phase_name(input int index);
        case (index)
            P1:      return "p1";
            P1A:     return "p1a";
            P1B:     return "p1b";
            P2:      return "p2";
            P2A:     return "p2a";
            P2B:     return "p2b";
            DUMP:    return "dump";
            default: return "hold";
        endcase
    endfunction

    function automatic bit unknown_real(input real value);
        return value != value || value > 1.0e30 || value < -1.0e30;
    endfunction

    task automatic progress(input string message);
        $display("logic_tb: %s", message);
    endtask

    task automatic check(input string name, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0.3f ns (ready %b, phases %b)", name, $realtime, ready, phases);
        end
    endtask

    // Count unknown outputs of the sequencer and the model
    task automatic count_unknown(input string where);
        if ($isunknown(ready)) begin
            unknown_outputs++;
            $display("UNKNOWN ready at %s, %0.3f ns", where, $realtime);
        end
        for (int i = 0; i < 8; i++)
            if ($isunknown(phases[i])) begin
                unknown_outputs++;
                $display("UNKNOWN %s at %s, %0.3f ns", phase_name(i), where, $realtime);
            end
        if (unknown_real(ioutp)) begin
            unknown_outputs++;
            $display("UNKNOWN ioutp at %s, %0.3f ns", where, $realtime);
        end
        if (unknown_real(ioutn)) begin
            unknown_outputs++;
            $display("UNKNOWN ioutn at %s, %0.3f ns", where, $realtime);
        end
    endtask

    // Draw the input levels from a fixed seed
    task automatic draw_levels();
        int seed;
        int draws;
        real level;
        seed = SEED;
        for (int k = 0; k < LEVEL_COUNT; k++) begin
            draws = 0;
            do begin
                level = LEVEL_SPAN * FULL_SCALE_VOLTS * ($random(seed) % 1001) / 1000.0;
                draws++;
            end while (draws < DRAW_LIMIT &&
                       ((k >= 1 && (level - levels[k-1] < LEVEL_STEP * FULL_SCALE_VOLTS &&
                                    levels[k-1] - level < LEVEL_STEP * FULL_SCALE_VOLTS)) ||
                        (k >= 2 && (level - levels[k-2] < LEVEL_STEP * FULL_SCALE_VOLTS &&
                                    levels[k-2] - level < LEVEL_STEP * FULL_SCALE_VOLTS))));
            if (draws == DRAW_LIMIT)
                $fatal(1, "no level %0d apart from its neighbours in %0d draws", k, DRAW_LIMIT);
            levels[k] = level;
        end
    endtask

    task automatic next_level();
        if (level_index >= LEVEL_COUNT)
            $fatal(1, "the pattern ran out of its %0d levels", LEVEL_COUNT);
        vinp = COMMON_MODE + levels[level_index] / 2.0;
        vinn = COMMON_MODE - levels[level_index] / 2.0;
        level_index++;
    endtask

    // Flag any phase that moves away from a rising clock edge
    always @(posedge clk) rise_time = $realtime;

    always @(phases)
        if (en === 1'b1 && $realtime != rise_time)
            check("phases change only on a rising clock edge", 1'b0);

    // Take a sample where the next stage takes it
    always @(negedge r_p1b)
        if (en === 1'b1) begin
            if (sample_count >= SAMPLE_LIMIT) begin
                check("sample store overflow", 1'b0);
            end else begin
                sample_edge[sample_count] = edges;
                sample_wake[sample_count] = wake_count;
                sample_input[sample_count] = vinp - vinn;
                sample_output[sample_count] = (ioutp - ioutn) / 2.0;
                count_unknown($sformatf("the sample at edge %0d", edges));
                if (edges >= WAKE_EDGES)
                    progress($sformatf("sample at edge %0d, input %+0.4f V, output %+0.4f uA",
                        edges, sample_input[sample_count], 1.0e6 * sample_output[sample_count]));
                sample_count++;
            end
        end

    always @(posedge ready) begin
        ready_edge = edges;
        ready_time = $realtime;
    end

    // Check the phase table and non-overlap after one edge
    task automatic check_gap(input int a, input int b);
        bit rose_a, rose_b;
        rose_a = phases[a] && !previous[a];
        rose_b = phases[b] && !previous[b];
        check($sformatf("%s and %s keep a clock of non-overlap at edge %0d", phase_name(a), phase_name(b), edges),
              !(rose_a && (previous[b] || phases[b])) && !(rose_b && (previous[a] || phases[a])));
    endtask

    task automatic check_edge();
        int cycle;
        cycle = (7 + edges) % CYCLES;
        count_unknown($sformatf("edge %0d", edges));
        check($sformatf("phase table in cycle %0d at edge %0d", cycle, edges), phases === phase_table(cycle));

        check_gap(P1A, P1B);
        check_gap(P2A, P2B);
        for (int a = P1B; a <= P1; a++)
            for (int b = P2B; b <= P2; b++)
                check_gap(a, b);

        check($sformatf("p1b falls a clock before p1 at edge %0d", edges), !(previous[P1] && !phases[P1] && previous[P1B]));
        check($sformatf("p2b falls a clock before p2 at edge %0d", edges), !(previous[P2] && !phases[P2] && previous[P2B]));
        check($sformatf("dump is the complement of p1 at edge %0d", edges), phases[DUMP] !== phases[P1]);
        check($sformatf("hold has no diode phase at edge %0d", edges),
              !(phases[HOLD] && (phases[P1A] || phases[P1B] || phases[P2] || phases[P2A] || phases[P2B] || phases[DUMP])));

        if (edges < WAKE_EDGES)
            check($sformatf("ready low at edge %0d", edges), ready === 1'b0);
        else
            check($sformatf("ready high at edge %0d", edges), ready === 1'b1);
        if (edges == WAKE_EDGES)
            check("p1b falls on the ready edge", previous[P1B] === 1'b1 && phases[P1B] === 1'b0);
    endtask

    // Check that reset holds every output low
    task automatic check_idle(input string where);
        count_unknown(where);
        check({"phases low at ", where}, phases === 8'b0);
        check({"ready low at ", where}, ready === 1'b0);
    endtask

    // Wake, run the pattern, then drop en with p1b high
    task automatic wake(input int periods);
        int last_edge;
        last_edge = WAKE_EDGES + periods * CYCLES + 14;
        expected_pairs += periods + 1;
        wake_count++;
        @(negedge clk);
        #0.5 en = 1'b1;
        en_time = $realtime;
        edges = 0;
        ready_edge = -1;
        previous = phases;
        progress($sformatf("wake %0d at %0.3f ns", wake_count, en_time));

        while (edges < last_edge) begin
            @(posedge clk);
            edges++;
            #1;
            check_edge();
            previous = phases;

            // Step the input in cycle 12, well away from the sample
            if (edges % CYCLES == 5)
                next_level();
            if (edges == WAKE_EDGES)
                progress($sformatf("ready %0.3f ns after en, on edge %0d", ready_time - en_time, ready_edge));
        end

        check($sformatf("ready rises on edge %0d after en, not %0d", WAKE_EDGES, ready_edge), ready_edge == WAKE_EDGES);
        check("p1b high when en falls", r_p1b === 1'b1);
        @(negedge clk);
        #0.5 en = 1'b0;
        #0.1 check_idle("power-down");
    endtask

    task automatic sleep(input int count);
        progress($sformatf("power-down for %0d clock edges", count));
        for (int i = 0; i < count; i++) begin
            @(posedge clk);
            #1 check_idle($sformatf("power-down edge %0d", i + 1));
        end
    endtask

    // Fit the path and judge each sample against the input a period earlier
    task automatic judge();
        int pairs;
        int previous_index;
        real sum_x, sum_y, sum_xx, sum_xy, mean_x, mean_y, gm, offset, error, worst;
        real pair_x [0:SAMPLE_LIMIT-1];
        real pair_y [0:SAMPLE_LIMIT-1];
        int pair_edge [0:SAMPLE_LIMIT-1];
        int pair_wake [0:SAMPLE_LIMIT-1];

        pairs = 0;
        for (int k = 0; k < sample_count; k++) begin
            if (sample_edge[k] < WAKE_EDGES)
                continue;
            previous_index = k - 1;
            if (previous_index < 0 || sample_wake[previous_index] != sample_wake[k] ||
                sample_edge[previous_index] != sample_edge[k] - CYCLES) begin
                check($sformatf("a sample one period before edge %0d of wake %0d", sample_edge[k], sample_wake[k]), 1'b0);
                continue;
            end
            pair_x[pairs] = sample_input[previous_index];
            pair_y[pairs] = sample_output[k];
            pair_edge[pairs] = sample_edge[k];
            pair_wake[pairs] = sample_wake[k];
            pairs++;
        end
        check($sformatf("%0d samples judged, %0d expected", pairs, expected_pairs), pairs == expected_pairs);
        if (pairs < 2) begin
            check("two or more samples to fit", 1'b0);
            return;
        end

        sum_x = 0.0; sum_y = 0.0; sum_xx = 0.0; sum_xy = 0.0;
        for (int k = 0; k < pairs; k++) begin
            sum_x += pair_x[k];
            sum_y += pair_y[k];
        end
        mean_x = sum_x / pairs;
        mean_y = sum_y / pairs;
        for (int k = 0; k < pairs; k++) begin
            sum_xx += (pair_x[k] - mean_x) * (pair_x[k] - mean_x);
            sum_xy += (pair_x[k] - mean_x) * (pair_y[k] - mean_y);
        end
        if (sum_xx <= 0.0) begin
            check("input levels spread for the fit", 1'b0);
            return;
        end
        gm = sum_xy / sum_xx;
        offset = mean_y - gm * mean_x;
        progress($sformatf("fit over %0d samples: %0.3f uS, offset %+0.4f uA", pairs, 1.0e6 * gm, 1.0e6 * offset));
        check($sformatf("transconductance %0.3f uS near %0.1f uS", 1.0e6 * gm, 1.0e6 * NOMINAL_GM),
              gm > (1.0 - GM_SPREAD) * NOMINAL_GM && gm < (1.0 + GM_SPREAD) * NOMINAL_GM);
        check($sformatf("offset %+0.4f uA within %0.1f uA", 1.0e6 * offset, 1.0e6 * OFFSET_LIMIT),
              offset < OFFSET_LIMIT && offset > -OFFSET_LIMIT);

        worst = 0.0;
        for (int k = 0; k < pairs; k++) begin
            error = pair_y[k] - (gm * pair_x[k] + offset);
            if (error > worst || -error > worst)
                worst = error > 0.0 ? error : -error;
            check($sformatf("sample at edge %0d of wake %0d off by %+0.4f uA", pair_edge[k], pair_wake[k], 1.0e6 * error),
                  error <= TOLERANCE && error >= -TOLERANCE);
        end
        progress($sformatf("worst sample error %0.4f %% of full scale", 100.0 * worst / FULL_SCALE));
    endtask

    initial begin
        draw_levels();
        next_level();

        progress("reset from unknown en");
        repeat (4) @(negedge clk);
        en = 1'b0;
        for (int i = 0; i < 4; i++) begin
            @(posedge clk);
            #1 check_idle($sformatf("reset edge %0d", i + 1));
        end

        wake(FIRST_PERIODS);
        sleep(SLEEP_EDGES);
        wake(SECOND_PERIODS);
        judge();

        progress($sformatf("%0d checks, %0d failed, %0d unknown outputs", checks, failures, unknown_outputs));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
