`timescale 1ns / 1ps

module sar_reset_tb #(
    parameter int RESET_CYCLES = 8
);

    localparam real CLOCK_PERIOD = 20.0;

    logic       clock = 1'b0;
    logic       reset_n;
    logic       start;
    logic       compare;
    logic [1:0] step;
    logic [4:0] trim;
    logic       done;

    always #(CLOCK_PERIOD / 2) clock = ~clock;

    trim_sar search (
        .clock(clock),
        .reset_n(reset_n),
        .start(start),
        .compare(compare),
        .step(step),
        .trim(trim),
        .done(done)
    );

    // output samples
    int samples = 0;
    int unknown = 0;

    task automatic check();
        logic [7:0] outputs;
        int         count;

        outputs = {step, trim, done};
        count = 0;
        for (int index = 0; index < 8; index++)
            if ($isunknown(outputs[index]))
                count++;
        samples++;
        unknown += count;
        $display("sample %0d %b %b %b %b %0d", $time, reset_n, step, trim, done, count);
    endtask

    // reset and release
    // reset_n starts unknown and falls at 1 ns, so the asynchronous reset sees a falling edge
    initial begin
        start = 1'bx;
        compare = 1'bx;
        #1 reset_n = 1'b0;

        #4 check();
        @(negedge clock) check();
        repeat (RESET_CYCLES) @(posedge clock);
        #1 check();

        #2 start = 1'b0;
        reset_n = 1'b1;
        #1 check();
        for (int cycles = 0; cycles < 8; cycles++) begin
            @(posedge clock);
            #1 check();
        end
        repeat (100) @(posedge clock);
        #1 check();
        repeat (1000) @(posedge clock);
        @(negedge clock) check();

        $display("unknown %0d %0d", unknown, samples);
        $finish(0);
    end

endmodule
