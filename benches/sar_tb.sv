`timescale 1ns / 1ps

module sar_tb #(
    parameter CARD = "",
    parameter int SETTLE_CYCLES = 64,
    parameter int READ_MARGIN = 8,
    parameter int START_CYCLES = 8,
    parameter int TIMEOUT_CYCLES = 4000,
    parameter real SOURCE_1 = 1.0,
    parameter real SOURCE_2 = 1.0
);

    localparam real CLOCK_PERIOD = 20.0;
    localparam real BIAS = 62.5e-6;
    localparam real STEP = 0.2 * BIAS;
    localparam real LSB_RESPONSE = 0.4 * BIAS / 256.0;
    localparam real THRESHOLD = -0.5 * LSB_RESPONSE * 2.0;
    localparam int READ_COUNT = SETTLE_CYCLES - READ_MARGIN;

    // host logic
    logic       clock = 1'b0;
    logic       reset_n = 1'b0;
    logic       start = 1'b0;
    logic       compare = 1'b0;
    logic [1:0] step;
    logic [4:0] trim;
    logic       done;

    always #(CLOCK_PERIOD / 2) clock = ~clock;

    initial begin
        #(2.25 * CLOCK_PERIOD) reset_n = 1'b1;
        #(START_CYCLES * CLOCK_PERIOD) start = 1'b1;
    end

    trim_sar #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .SWAP_SOURCES(1'b1)
    ) search (
        .clock(clock),
        .reset_n(reset_n),
        .start(start),
        .compare(compare),
        .step(step),
        .trim(trim),
        .done(done)
    );

    // buffer in the low-power range
    real i_ina;
    real i_inb;
    real i_outa;
    real i_outb;
    real v_ina;
    real v_inb;

    loumir #(.CARD(CARD)) dut (
        .hs(1'b0), .trim(trim), .i_ina(i_ina), .i_inb(i_inb),
        .i_outa(i_outa), .i_outb(i_outb), .v_ina(v_ina), .v_inb(v_inb)
    );

    // step sources
    // source 1 feeds INA in the normal order and INB when step[1] asks for the swap
    always @* begin
        i_ina = (step[0] ? STEP : -STEP) * (step[1] ? SOURCE_2 : SOURCE_1);
        i_inb = (step[0] ? STEP : -STEP) * (step[1] ? SOURCE_1 : SOURCE_2);
    end

    // readings and comparator
    // a phase is timed from the change of step, and its reading is taken READ_MARGIN
    // clocks before the phase ends, so that compare has crossed the logic's two-stage
    // synchroniser when the logic samples it
    logic [1:0] step_seen = 2'b00;
    int         count = 0;
    real        reading [0:3];
    real        sum;

    always @(posedge clock) begin
        step_seen <= step;
        count <= (step != step_seen) ? 0 : count + 1;
        if (step == step_seen && count == READ_COUNT) begin
            reading[step] = i_outa - i_outb;
            if (step == 2'b10) begin
                sum = (reading[2'b01] - reading[2'b00]) + (reading[2'b11] - reading[2'b10]);
                compare <= sum > THRESHOLD;
                $display("trial %0d %.9e %0d", trim, sum, sum > THRESHOLD);
            end
        end
    end

    // result or time-out
    initial begin
        fork
            begin
                @(posedge done);
                repeat (2) @(posedge clock);
                $display("found %0d %0d", trim, done);
            end
            begin
                repeat (TIMEOUT_CYCLES) @(posedge clock);
                $display("timeout %0d", TIMEOUT_CYCLES);
            end
        join_any
        $finish(0);
    end

endmodule
