// Icarus reset test of the conversion control, which starts with every register unknown.
`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD    = 1562.5;         // 640 kHz, ns
    localparam int  SETTLE    = 4;              // reset cycles before the count
    localparam int  HELD      = 8;              // reset cycles in all
    localparam int  AFTER     = 24;             // cycles counted after release
    localparam int  WIDTH     = 25;

    logic       clk = 1'b0;
    logic       rst_n;                          // x until driven low
    logic       comp_p;                         // x until the first evaluation
    logic       comp_n;
    logic       sample;
    logic       comp_clk;
    logic [9:0] dac;
    logic [9:0] code;
    logic       valid;
    logic [1:0] phase;

    sar_control dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // COMPARATOR
    // Alternating decisions after each rising comp_clk; before the first one the
    // outputs stay unknown, as the SR latch may power up either way.
    int seed = 7;

    always @(posedge comp_clk) begin
        #20;
        comp_p = $random(seed);
        comp_n = ~comp_p;
    end

    // UNKNOWN OUTPUT BITS
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] in_reset    = '0;
    logic [WIDTH-1:0] at_release  = '0;
    logic [WIDTH-1:0] after_release = '0;

    assign outputs = {sample, comp_clk, dac, code, valid, phase};

    function automatic logic [WIDTH-1:0] unknown(input logic [WIDTH-1:0] value);
        for (int index = 0; index < WIDTH; index++)
            unknown[index] = (value[index] === 1'bx) || (value[index] === 1'bz);
    endfunction

    function automatic int count(input logic [WIDTH-1:0] mask);
        count = 0;
        for (int index = 0; index < WIDTH; index++) count += mask[index];
    endfunction

    task automatic list(input string when, input logic [WIDTH-1:0] mask);
        string names[WIDTH];
        names[24] = "sample";
        names[23] = "comp_clk";
        for (int index = 0; index < 10; index++) names[13 + index] = $sformatf("dac[%0d]", index);
        for (int index = 0; index < 10; index++) names[3 + index] = $sformatf("code[%0d]", index);
        names[2] = "valid";
        names[1] = "phase[1]";
        names[0] = "phase[0]";
        for (int index = WIDTH - 1; index >= 0; index--)
            if (mask[index]) $display("unknown %s: %s", when, names[index]);
    endtask

    // SEQUENCE
    // Outputs are read 1 ns after each clock edge, and just after release.
    initial begin
        repeat (3) @(posedge clk);
        #300;
        rst_n = 1'b0;

        repeat (SETTLE) @(posedge clk);
        repeat (2 * (HELD - SETTLE)) begin
            #1;
            in_reset |= unknown(outputs);
            @(clk);
        end
        #1;
        in_reset |= unknown(outputs);

        #300;
        rst_n = 1'b1;
        #1;
        at_release |= unknown(outputs);

        repeat (2 * AFTER) begin
            @(clk);
            #1;
            after_release |= unknown(outputs);
        end

        list("in reset", in_reset);
        list("at release", at_release);
        list("after release", after_release);
        $display("unknown bits in reset %0d, at release %0d, in %0d cycles after release %0d",
                 count(in_reset), count(at_release), AFTER, count(after_release));
        $display("reset_unknown_bits = %0d", count(in_reset | at_release | after_release));
        $finish(0);
    end

endmodule
