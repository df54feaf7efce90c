`timescale 1ns / 1ps

module model_tb #(
    parameter CARD = "",
    parameter int HS = 0,
    parameter real FREQUENCY = 100e3,
    parameter real AMPLITUDE = 5e-6,
    parameter real TIME_STEP_NS = 1.0
);

    localparam real PI = 3.14159265358979;
    localparam int SAMPLES = $rtoi(1e9 / (FREQUENCY * TIME_STEP_NS) + 0.5);
    localparam int SETTLE = SAMPLES / 5;

    logic       hs;
    logic [4:0] trim;
    real        i_ina = 0.0;
    real        i_inb = 0.0;
    real        i_outa;
    real        i_outb;
    real        v_ina;
    real        v_inb;

    loumir #(.CARD(CARD), .TIME_STEP_NS(TIME_STEP_NS)) dut (
        .hs(hs), .trim(trim), .i_ina(i_ina), .i_inb(i_inb),
        .i_outa(i_outa), .i_outb(i_outb), .v_ina(v_ina), .v_inb(v_inb)
    );

    // a fifth of a period to settle, then one period correlated with the drive
    task automatic measure(input string kind, input real drive_a, input real drive_b);
        real angle;
        real output_re;
        real output_im;
        real drive_re;
        real drive_im;
        real magnitude;

        output_re = 0.0;
        output_im = 0.0;
        drive_re = 0.0;
        drive_im = 0.0;
        for (int sample = -SETTLE; sample < SAMPLES; sample++) begin
            angle = 2.0 * PI * sample / SAMPLES;
            i_ina = drive_a * AMPLITUDE * $sin(angle);
            i_inb = drive_b * AMPLITUDE * $sin(angle);
            #(TIME_STEP_NS);
            if (sample >= 0) begin
                output_re += (i_outa - i_outb) * $cos(angle);
                output_im -= (i_outa - i_outb) * $sin(angle);
                drive_re += AMPLITUDE * $sin(angle) * $cos(angle);
                drive_im -= AMPLITUDE * $sin(angle) * $sin(angle);
            end
        end

        magnitude = drive_re * drive_re + drive_im * drive_im;
        $display("model %s %0d %.9e %.9e", kind, trim,
                 (output_re * drive_re + output_im * drive_im) / magnitude,
                 (output_im * drive_re - output_re * drive_im) / magnitude);
    endtask

    initial begin
        hs = HS[0];
        for (int code = 0; code < 32; code++) begin
            trim = code[4:0];
            measure("differential", 0.5, -0.5);
            measure("common", 1.0, 1.0);
        end
        $finish;
    end

endmodule
