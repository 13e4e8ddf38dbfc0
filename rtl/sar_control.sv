// Conversion control of the subharmonic-sampling SAR converter.
`timescale 1ns / 1ps

module sar_control (
    input  logic       clk,        // 640 kHz, 16 cycles a conversion
    input  logic       rst_n,
    input  logic       comp_p,
    input  logic       comp_n,
    output logic       sample,     // high = track
    output logic       comp_clk,   // high = evaluate
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       valid,
    output logic [1:0] phase       // conversion index mod 4
);

    localparam logic [3:0] LAST_CYCLE   = 4'd15;
    localparam logic [3:0] SAMPLE_CYCLE = 4'd4;
    localparam logic [3:0] LSB_CYCLE    = 4'd14;
    localparam logic [9:0] SAMPLE_STATE = 10'b10_0000_0000;

    logic [1:0] reset_sync;
    logic       reset;
    logic [3:0] cycle;
    logic [1:0] conversion;
    logic       track;
    logic       hold;
    logic       evaluate;
    logic [3:0] bit_under_test;

    // RESET
    // Asserted at once, released on the second rising edge. Every register
    // resets into the hold state, so the boot capacitors charge during reset.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset = ~reset_sync[1];

    // CYCLE AND CONVERSION COUNTERS
    // Both start one step early, so the first rising edge after release
    // opens conversion 0 in cycle 0.
    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            cycle      <= LAST_CYCLE;
            conversion <= 2'd3;
        end else begin
            cycle <= cycle + 4'd1;
            if (cycle == LAST_CYCLE) conversion <= conversion + 2'd1;
        end

    // SAMPLE
    // track rises with cycle 0 and falls with cycle 5; hold covers the falling
    // edge of cycle 4 to that of cycle 5. Only one of the two moves at a time,
    // so the gate below cannot glitch. The falling edge of sample is the
    // sampling instant.
    always_ff @(posedge clk or posedge reset)
        if (reset)                        track <= 1'b0;
        else if (cycle == LAST_CYCLE)     track <= 1'b1;
        else if (cycle == SAMPLE_CYCLE)   track <= 1'b0;

    always_ff @(negedge clk or posedge reset)
        if (reset) hold <= 1'b0;
        else       hold <= (cycle == SAMPLE_CYCLE);

    assign sample = track & ~hold;

    // COMPARATOR CLOCK
    // evaluate changes on falling edges only, while clk is low, so comp_clk
    // passes the whole high phases of cycles 5 to 14.
    always_ff @(negedge clk or posedge reset)
        if (reset) evaluate <= 1'b0;
        else       evaluate <= (cycle >= SAMPLE_CYCLE) && (cycle < LSB_CYCLE);

    assign comp_clk = clk & evaluate;

    // SAR REGISTER
    // The decision of cycle k is taken on its falling edge and settles the DAC
    // during the low phase. Cycle 5 decides bit 9, cycle 14 bit 0. The DAC
    // returns to the sample state on the falling edge of cycle 15, half a
    // cycle before track starts.
    assign bit_under_test = LSB_CYCLE - cycle;

    always_ff @(negedge clk or posedge reset)
        if (reset) begin
            dac <= SAMPLE_STATE;
        end else if (cycle > SAMPLE_CYCLE && cycle <= LSB_CYCLE) begin
            dac[bit_under_test] <= comp_p & ~comp_n;
            if (bit_under_test != 4'd0) dac[bit_under_test - 4'd1] <= 1'b1;
        end else if (cycle == LAST_CYCLE) begin
            dac <= SAMPLE_STATE;
        end

    // OUTPUT REGISTER
    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            code  <= 10'd0;
            phase <= 2'd0;
            valid <= 1'b0;
        end else begin
            valid <= (cycle == LSB_CYCLE);
            if (cycle == LSB_CYCLE) begin
                code  <= dac;
                phase <= conversion;
            end
        end

endmodule
