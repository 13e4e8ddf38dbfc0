// Self-checking testbench of the conversion control with an ideal sampler, CDAC and comparator.
`timescale 1ns / 1ps

module sar_control_tb;

    localparam real        PERIOD       = 1562.5;          // 640 kHz, ns
    localparam int         STEPS        = 64;              // input steps per LSB
    localparam logic [9:0] SAMPLE_STATE = 10'b10_0000_0000;
    localparam real        DECISION     = 20.0;            // comparator delay, ns
    localparam real        INPUT_MOVE   = 100.0;           // input change after the sampling edge, ns
    localparam int         LISTED       = 40;              // failure messages printed in full

    logic       clk = 1'b0;
    logic       rst_n;
    logic       comp_p = 1'b0;
    logic       comp_n = 1'b0;
    logic       sample;
    logic       comp_clk;
    logic [9:0] dac;
    logic [9:0] code;
    logic       valid;
    logic [1:0] phase;

    sar_control dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // CHECK BOOKKEEPING
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit passed, input string name, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= LISTED)
                $display("FAIL %s at %0.2f ns: %s", name, $realtime, detail);
            else if (failures == LISTED + 1)
                $display("further failures are counted but not listed");
        end
    endtask

    function automatic bit same_time(input real a, input real b);
        return (a - b < 0.001) && (b - a < 0.001);
    endfunction

    // IDEAL CONVERSION
    // The comparator keeps a bit when vd >= (D - 512) LSB, ties included, so the
    // ideal code is 512 + floor(vd / LSB) clipped to 0..1023.
    function automatic int floor_div(input int value, input int divisor);
        return value >= 0 ? value / divisor : -((-value + divisor - 1) / divisor);
    endfunction

    function automatic int ideal_code(input int vd_steps);
        int level;
        level = 512 + floor_div(vd_steps, STEPS);
        return level < 0 ? 0 : (level > 1023 ? 1023 : level);
    endfunction

    // An undecided evaluation never keeps its bit, and the later bits still follow the input.
    function automatic int sar_code(input int vd_steps, input int undecided_bit);
        int word;
        int trial;
        word = 0;
        for (int index = 9; index >= 0; index--) begin
            trial = word | (1 << index);
            if (index != undecided_bit && vd_steps >= (trial - 512) * STEPS) word = trial;
        end
        return word;
    endfunction

    // STIMULUS
    int stimulus_steps[$];
    int stimulus_undecided[$];          // bit left undecided, -1 for none
    bit stimulus_high[$];               // undecided as both high, else both low
    int mid_reset_entry;

    task automatic add(input int vd_steps, input int undecided_bit = -1, input bit high = 1'b0);
        stimulus_steps.push_back(vd_steps);
        stimulus_undecided.push_back(undecided_bit);
        stimulus_high.push_back(high);
    endtask

    task automatic build_stimulus();
        int seed;
        int vd_steps;
        int ideal;
        int index;
        seed = 20260;

        // mid-scale, extremes and over-range
        add(0);      add(1);      add(-1);     add(32);     add(-32);    add(-33);
        add(63);     add(64);     add(-64);    add(-65);    add(640);    add(-640);
        add(-512 * STEPS);        add(-512 * STEPS - 1);    add(-511 * STEPS);
        add(-511 * STEPS - 1);    add(511 * STEPS);         add(511 * STEPS - 1);
        add(512 * STEPS);         add(600 * STEPS);         add(-600 * STEPS);
        add(1023 * STEPS);        add(-1023 * STEPS);

        // the conversion cut by the second reset
        mid_reset_entry = stimulus_steps.size();
        add(100 * STEPS);

        // every code at its lower and upper edge, with alternating signs
        for (int level = 0; level < 1024; level++) begin
            add((level - 512) * STEPS);
            add((1023 - level - 511) * STEPS - 1);
        end

        // random inputs, 5 % beyond full scale
        for (int n = 0; n < 256; n++) begin
            vd_steps = $random(seed) % (538 * STEPS);
            add(vd_steps);
        end

        // undecided evaluations on bits that the input would keep
        add(300 * STEPS, 9, 1'b1);
        add(300 * STEPS, 9, 1'b0);
        add(-1 * STEPS, 0, 1'b1);
        add(511 * STEPS, 0, 1'b0);
        for (int n = 0; n < 48; n++) begin
            do begin
                vd_steps = $random(seed) % (512 * STEPS);
                ideal = ideal_code(vd_steps);
            end while (ideal == 0);
            do index = {$random(seed)} % 10; while (!ideal[index]);
            add(vd_steps, index, n[0]);
        end
    endtask

    // SAMPLER AND COMPARATOR MODEL
    int   input_steps;
    int   input_undecided;
    bit   input_high;
    int   held_steps;
    int   held_undecided = -1;
    bit   held_high;
    int   next_entry = 0;
    event sampled;

    always @(sample or input_steps)
        if (sample === 1'b1) held_steps = input_steps;

    task automatic load_input();
        if (next_entry < stimulus_steps.size()) begin
            input_steps     = stimulus_steps[next_entry];
            input_undecided = stimulus_undecided[next_entry];
            input_high      = stimulus_high[next_entry];
            next_entry++;
        end
    endtask

    always begin
        @sampled;
        #(INPUT_MOVE);
        load_input();
    end

    // CONVERSION STATE
    int   expected_code[$];
    int   expected_phase[$];
    int   consumed       = 0;           // sampling edges since the start
    int   conversion     = 0;           // sampling edges since the last release
    int   converted      = 0;           // valid pulses matched to a conversion
    int   evaluations    = 0;
    int   bit_under_test = -1;
    logic [9:0] trial_word;
    real  release_time   = -1.0;
    real  track_time     = -1.0;
    real  sampling_time  = -1.0;
    real  valid_time     = -1.0;
    bit   first_track    = 1'b0;
    bit   tracking       = 1'b0;
    bit   dac_moved      = 1'b0;
    bit   code_moved     = 1'b0;

    // TRACK
    always @(posedge sample) begin
        if (rst_n !== 1'b1)
            check(1'b0, "reset hold state", "sample rose during reset");
        check(dac === SAMPLE_STATE, "dac in sample state at track",
              $sformatf("dac %b when sample rose", dac));
        check(comp_clk === 1'b0, "comp_clk low at track", "comp_clk high when sample rose");
        if (first_track) begin
            check($realtime - release_time <= 3 * PERIOD + 0.001, "first track after release",
                  $sformatf("track started %0.1f ns after release", $realtime - release_time));
            first_track = 1'b0;
        end
        track_time = $realtime;
        tracking   = 1'b1;
        dac_moved  = 1'b0;
    end

    always @(dac)
        if (sample === 1'b1) dac_moved = 1'b1;

    // SAMPLING EDGE
    always @(negedge sample) begin
        if (tracking && rst_n === 1'b1) begin
            tracking = 1'b0;
            check(same_time($realtime, PERIOD * $floor($realtime / PERIOD + 0.5)),
                  "sampling edge on falling clk", "sample fell away from a falling clk edge");
            check(same_time($realtime - track_time, 4.5 * PERIOD), "track length",
                  $sformatf("sample high for %0.2f ns", $realtime - track_time));
            check(!dac_moved, "dac held through track", "dac moved while sample was high");
            if (sampling_time >= 0)
                check(same_time($realtime - sampling_time, 16 * PERIOD), "sampling period",
                      $sformatf("%0.2f ns since the last sampling edge", $realtime - sampling_time));
            check(expected_code.size() == 0, "valid once per conversion",
                  "the previous conversion gave no valid");
            expected_code.delete();
            expected_phase.delete();

            held_undecided = input_undecided;
            held_high      = input_high;
            expected_code.push_back(held_undecided < 0 ? ideal_code(held_steps)
                                                       : sar_code(held_steps, held_undecided));
            expected_phase.push_back(conversion % 4);
            conversion++;
            consumed++;
            evaluations    = 0;
            bit_under_test = 9;
            trial_word     = SAMPLE_STATE;
            sampling_time  = $realtime;
            ->sampled;
        end
    end

    // COMPARATOR
    // The decision follows the dac word that the RTL drives, with the
    // architecture's sign chain: topp - topn = vd - (D - 512) LSB, and a high
    // comp_p keeps the bit. The outputs hold between evaluations like the SR latch.
    // The model waits 1 ps after the edge so that a sampling edge in the same
    // time step is seen first and shows as a zero gap.
    always @(posedge comp_clk) begin : comparator
        real rise;
        int  residue;
        bit  keep;

        rise = $realtime;
        #0.001;
        if (rst_n !== 1'b1)
            check(1'b0, "reset hold state", "comp_clk rose during reset");
        check(sample === 1'b0, "comp_clk low in track", "comp_clk rose while sample was high");
        evaluations++;
        if (evaluations == 1)
            check(rise - sampling_time >= PERIOD / 2 - 0.001, "sampling to first evaluation gap",
                  $sformatf("first comp_clk rise %0.2f ns after the sampling edge", rise - sampling_time));

        if (bit_under_test < 0) begin
            check(1'b0, "ten evaluations", "comp_clk rose with no bit left to test");
        end else begin
            check(dac === trial_word, "dac trial word",
                  $sformatf("bit %0d, dac %b, expected %b", bit_under_test, dac, trial_word));
            residue = held_steps - (int'(dac) - 512) * STEPS;
            keep    = residue >= 0;
            if (bit_under_test == held_undecided) begin
                comp_p <= #(DECISION) held_high;
                comp_n <= #(DECISION) held_high;
                keep = 1'b0;
            end else begin
                comp_p <= #(DECISION) keep;
                comp_n <= #(DECISION) !keep;
            end
            trial_word[bit_under_test] = keep;
            if (bit_under_test > 0) trial_word[bit_under_test - 1] = 1'b1;
            bit_under_test--;
        end
    end

    // OUTPUT REGISTER
    always @(posedge valid) begin
        valid_time = $realtime;
        #1;
        check(!code_moved, "code and phase held between loads", "code or phase moved while valid was low");
        code_moved = 1'b0;
        check(expected_code.size() == 1, "valid once per conversion", "valid with no conversion to load");
        if (expected_code.size() > 0) begin
            check(code === 10'(expected_code[0]), "code",
                  $sformatf("vd %0d/64 LSB, undecided bit %0d, code %0d, expected %0d",
                            held_steps, held_undecided, code, expected_code[0]));
            check(phase === 2'(expected_phase[0]), "phase",
                  $sformatf("conversion %0d after release, phase %0d", conversion - 1, phase));
            check(evaluations == 10, "ten evaluations", $sformatf("%0d evaluations", evaluations));
            expected_code.delete(0);
            expected_phase.delete(0);
            converted++;
        end
    end

    // code and phase load on the edge that raises valid and hold until the next load
    always @(code or phase) begin : code_monitor
        real changed;
        changed = $realtime;
        #0.001;
        if (rst_n === 1'b1 && changed != valid_time) code_moved = 1'b1;
    end

    always @(negedge valid)
        if (rst_n === 1'b1 && valid_time >= 0) begin
            check(same_time($realtime - valid_time, PERIOD), "valid one cycle",
                  $sformatf("valid high for %0.2f ns", $realtime - valid_time));
            check(!code_moved, "code and phase stable while valid", "code or phase moved while valid was high");
        end

    // RESET
    always @(clk) begin
        #1;
        if (rst_n === 1'b0) begin
            check(sample === 1'b0, "reset hold state", $sformatf("sample %b in reset", sample));
            check(comp_clk === 1'b0, "reset hold state", $sformatf("comp_clk %b in reset", comp_clk));
            check(dac === SAMPLE_STATE, "reset hold state", $sformatf("dac %b in reset", dac));
            check(valid === 1'b0, "reset hold state", $sformatf("valid %b in reset", valid));
        end
    end

    task automatic assert_reset();
        rst_n = 1'b0;
        expected_code.delete();
        expected_phase.delete();
        tracking      = 1'b0;
        sampling_time = -1.0;
        #1;
        check(sample === 1'b0 && comp_clk === 1'b0 && dac === SAMPLE_STATE, "reset hold state",
              $sformatf("sample %b, comp_clk %b, dac %b 1 ns after rst_n fell", sample, comp_clk, dac));
    endtask

    task automatic release_reset();
        repeat (6) @(posedge clk);
        #200;
        rst_n        = 1'b1;
        release_time = $realtime;
        conversion   = 0;
        first_track  = 1'b1;
    endtask

    // SEQUENCE
    initial begin
        build_stimulus();
        load_input();

        #1;
        assert_reset();
        release_reset();

        // second reset in the middle of the decisions, while comp_clk is high
        wait (consumed == mid_reset_entry + 1);
        repeat (3) @(posedge comp_clk);
        #300;
        check(comp_clk === 1'b1, "reset hold state", "the second reset missed the high comp_clk");
        assert_reset();
        release_reset();

        wait (converted == stimulus_steps.size() - 1);
        repeat (2) @(posedge clk);
        finish();
    end

    initial begin
        #1;
        #((stimulus_steps.size() + 8) * 16 * PERIOD);
        check(1'b0, "run completes", $sformatf("%0d of %0d conversions sampled", consumed, stimulus_steps.size()));
        finish();
    end

    task automatic finish();
        check(converted == stimulus_steps.size() - 1, "every conversion converted",
              $sformatf("%0d conversions checked of %0d", converted, stimulus_steps.size() - 1));
        $display("conversions checked: %0d", converted);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

endmodule
