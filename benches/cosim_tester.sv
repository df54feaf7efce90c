`timescale 1ns / 1ps

module cosim_tester #(
    parameter int  SETTLE_CYCLES = 64,
    parameter bit  SWAP_SOURCES = 1'b1,
    parameter int  READ_MARGIN = 4,
    parameter int  READ_WIDTH = 2,
    parameter int  START_CYCLES = 3,
    parameter real CLOCK_PERIOD = 20.0
) (
    input  logic       compare,
    output logic [1:0] step,
    output logic [4:0] trim,
    output logic       done,
    output logic [3:0] strobe
);

    // clock, reset and start
    logic clock = 1'b0;
    logic reset_n;
    logic start = 1'b0;

    always #(CLOCK_PERIOD / 2) clock = ~clock;

    // An explicit fall of reset at time zero resets the logic at once, not at the first clock.
    initial begin
        #0 reset_n = 1'b0;
        #(2.25 * CLOCK_PERIOD) reset_n = 1'b1;
        #(START_CYCLES * CLOCK_PERIOD) start = 1'b1;
    end

    trim_sar #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .SWAP_SOURCES(SWAP_SOURCES)
    ) search (
        .clock(clock),
        .reset_n(reset_n),
        .start(start),
        .compare(compare),
        .step(step),
        .trim(trim),
        .done(done)
    );

    // read timing
    // A phase is timed from the change of step, and its reading ends READ_MARGIN clocks
    // before the phase does, because compare must cross the logic's synchroniser in time.
    logic [1:0] step_seen;
    logic       searching;
    int         count;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            step_seen <= 2'b00;
            searching <= 1'b0;
            count     <= 0;
        end else begin
            step_seen <= step;
            if (step != step_seen) begin
                count     <= 0;
                searching <= 1'b1;
            end else begin
                count <= count + 1;
            end
        end
    end

    wire reading = searching && !done
                   && count >= SETTLE_CYCLES - 1 - READ_MARGIN - READ_WIDTH
                   && count < SETTLE_CYCLES - 1 - READ_MARGIN;

    always_comb begin
        strobe = 4'b0000;
        strobe[step] = reading;
    end

endmodule
