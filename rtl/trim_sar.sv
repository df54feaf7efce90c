module trim_sar #(
    parameter int SETTLE_CYCLES = 64,
    parameter bit SWAP_SOURCES = 1'b1
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       compare,
    output logic [1:0] step,
    output logic [4:0] trim,
    output logic       done
);

    localparam int PHASES = SWAP_SOURCES ? 4 : 2;
    localparam logic [4:0] MIDSCALE = 5'd16;
    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES);

    // synchronisers
    logic [1:0] start_sync;
    logic [1:0] compare_sync;
    logic       start_seen;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            start_sync   <= 2'b00;
            compare_sync <= 2'b00;
            start_seen   <= 1'b0;
        end else begin
            start_sync   <= {start_sync[0], start};
            compare_sync <= {compare_sync[0], compare};
            start_seen   <= start_sync[1];
        end
    end

    wire start_edge = start_sync[1] && !start_seen;
    wire compare_now = compare_sync[1];

    // search
    typedef enum logic [1:0] {IDLE, TRIAL, FINISHED} state_t;

    state_t                state;
    logic [4:0]            code;
    logic [4:0]            trial_bit;
    logic [1:0]            phase;
    logic [COUNT_BITS-1:0] count;

    wire phase_end = (count == COUNT_BITS'(SETTLE_CYCLES - 1));
    wire last_phase = (phase == 2'(PHASES - 1));

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            code      <= MIDSCALE;
            trial_bit <= 5'b00000;
            phase     <= 2'd0;
            count     <= '0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start_edge) begin
                        state     <= TRIAL;
                        code      <= 5'b00000;
                        trial_bit <= 5'b10000;
                        phase     <= 2'd0;
                        count     <= '0;
                        done      <= 1'b0;
                    end
                end

                TRIAL: begin
                    if (!phase_end) begin
                        count <= count + 1'b1;
                    end else if (!last_phase) begin
                        count <= '0;
                        phase <= phase + 1'b1;
                    end else begin
                        // the tester has summed this trial's readings by now, so compare is final
                        count <= '0;
                        phase <= 2'd0;
                        if (compare_now)
                            code <= code | trial_bit;
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit[0]) begin
                            state <= FINISHED;
                            done  <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // outputs
    // step[0] high asks for the +20 % step, step[1] high for swapped sources
    always_comb begin
        if (state == TRIAL) begin
            trim = code | trial_bit;
            step = {phase[1], ~phase[0]};
        end else begin
            trim = code;
            step = 2'b00;
        end
    end

endmodule
