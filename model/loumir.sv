`timescale 1ns / 1ps

module loumir #(
    parameter CARD = "",
    parameter real TIME_STEP_NS = 0.5
) (
    input  logic       hs,
    input  logic [4:0] trim,
    // currents in A, positive into the pins
    input  real        i_ina,
    input  real        i_inb,
    output real        i_outa,
    output real        i_outb,
    output real        v_ina,
    output real        v_inb
);

    localparam real PI = 3.14159265358979;
    localparam real LSB = 1.0 / 256.0;
    localparam int PARAMETERS = 26;

    // parameters of each range
    real bias_a [0:1];
    real bias_b [0:1];
    real gain_a [0:1];
    real gain_b [0:1];
    real input_pole [0:1];
    real diode_pole [0:1];
    real second_pole [0:1];
    real input_resistance [0:1];
    real input_inductance [0:1];
    real input_voltage [0:1];
    real alpha_a [0:1];
    real alpha_b [0:1];
    real alpha_5 [0:1];
    real alpha_6 [0:1];
    real beta_a [0:1];
    real beta_b [0:1];
    real weight [0:4][0:1];
    real segment_pole [0:4][0:1];

    // states
    real input_a = 0.0;
    real input_b = 0.0;
    real slope_a = 0.0;
    real slope_b = 0.0;
    real diode_a = 0.0;
    real diode_b = 0.0;
    real summed_late;
    real segment [0:4];
    real current_a;
    real current_b;
    real summed;

    // design values
    initial begin
        bias_a = '{62.5e-6, 250e-6};
        bias_b = '{62.5e-6, 250e-6};
        gain_a = '{1.0, 1.0};
        gain_b = '{1.0, 1.0};
        input_pole = '{400e6, 1.5e9};
        diode_pole = '{60e6, 200e6};
        second_pole = '{5e6, 20e6};
        input_resistance = '{10.0, 3.0};
        input_inductance = '{7.5e-6, 1.0e-6};
        input_voltage = '{0.8, 0.8};
        alpha_a = '{1.0, 1.0};
        alpha_b = '{1.0, 1.0};
        alpha_5 = '{0.5, 0.5};
        alpha_6 = '{0.5, 0.5};
        beta_a = '{0.9375, 0.9375};
        beta_b = '{1.0, 1.0};
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            weight[bit_index][0] = 2.0 ** bit_index;
            weight[bit_index][1] = 2.0 ** bit_index;
            segment_pole[bit_index][0] = 1e12;
            segment_pole[bit_index][1] = 1e12;
        end
        if (CARD != "")
            read_card(CARD);
        summed_late = alpha_5[0] * bias_a[0] + alpha_6[0] * bias_b[0];
        for (int bit_index = 0; bit_index < 5; bit_index++)
            segment[bit_index] = summed_late;
    end

    // one line a parameter: name, value at low power, value at high speed
    task automatic read_card(input string path);
        int    file;
        int    fields;
        int    index;
        bit [PARAMETERS-1:0] given;
        logic [8*24-1:0] name;
        real   low;
        real   high;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "loumir: cannot open the card %s", path);
        given = '0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %f %f\n", name, low, high);
            if (fields == -1)
                break;
            if (fields != 3)
                $fatal(1, "loumir: unreadable line in the card %s", path);
            case (name)
                "bias_a": begin bias_a = '{low, high}; index = 0; end
                "bias_b": begin bias_b = '{low, high}; index = 1; end
                "gain_a": begin gain_a = '{low, high}; index = 2; end
                "gain_b": begin gain_b = '{low, high}; index = 3; end
                "input_pole": begin input_pole = '{low, high}; index = 4; end
                "diode_pole": begin diode_pole = '{low, high}; index = 5; end
                "input_resistance": begin input_resistance = '{low, high}; index = 6; end
                "input_voltage": begin input_voltage = '{low, high}; index = 7; end
                "alpha_a": begin alpha_a = '{low, high}; index = 8; end
                "alpha_b": begin alpha_b = '{low, high}; index = 9; end
                "alpha_5": begin alpha_5 = '{low, high}; index = 10; end
                "alpha_6": begin alpha_6 = '{low, high}; index = 11; end
                "beta_a": begin beta_a = '{low, high}; index = 12; end
                "beta_b": begin beta_b = '{low, high}; index = 13; end
                "weight_0": begin weight[0][0] = low; weight[0][1] = high; index = 14; end
                "weight_1": begin weight[1][0] = low; weight[1][1] = high; index = 15; end
                "weight_2": begin weight[2][0] = low; weight[2][1] = high; index = 16; end
                "weight_3": begin weight[3][0] = low; weight[3][1] = high; index = 17; end
                "weight_4": begin weight[4][0] = low; weight[4][1] = high; index = 18; end
                "second_pole": begin second_pole = '{low, high}; index = 19; end
                "segment_pole_0": begin segment_pole[0][0] = low; segment_pole[0][1] = high; index = 20; end
                "segment_pole_1": begin segment_pole[1][0] = low; segment_pole[1][1] = high; index = 21; end
                "segment_pole_2": begin segment_pole[2][0] = low; segment_pole[2][1] = high; index = 22; end
                "segment_pole_3": begin segment_pole[3][0] = low; segment_pole[3][1] = high; index = 23; end
                "segment_pole_4": begin segment_pole[4][0] = low; segment_pole[4][1] = high; index = 24; end
                "input_inductance": begin input_inductance = '{low, high}; index = 25; end
                default: $fatal(1, "loumir: unknown parameter %0s in the card %0s", name, path);
            endcase
            if (given[index])
                $fatal(1, "loumir: %0s is given twice in the card %0s", name, path);
            given[index] = 1'b1;
        end
        $fclose(file);

        // a card that leaves a parameter at its design value would pass unnoticed
        if (!(&given))
            $fatal(1, "loumir: the card %s leaves parameters unset (%b)", path, given);
    endtask

    // input, diode and second-group poles
    function automatic real pole_step(input real frequency);
        return 1.0 - $exp(-2.0 * PI * frequency * TIME_STEP_NS * 1e-9);
    endfunction

    // the update is exact for an input held over the step, so the step can be long against the poles
    always #(TIME_STEP_NS) begin
        slope_a = pole_step(input_pole[hs]) * (gain_a[hs] * i_ina - input_a) / (TIME_STEP_NS * 1e-9);
        slope_b = pole_step(input_pole[hs]) * (gain_b[hs] * i_inb - input_b) / (TIME_STEP_NS * 1e-9);
        input_a += slope_a * TIME_STEP_NS * 1e-9;
        input_b += slope_b * TIME_STEP_NS * 1e-9;
        diode_a += pole_step(diode_pole[hs]) * (input_a - diode_a);
        diode_b += pole_step(diode_pole[hs]) * (input_b - diode_b);
        summed_late += pole_step(second_pole[hs]) * (summed - summed_late);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            segment[bit_index] += pole_step(segment_pole[bit_index][hs]) * (summed_late - segment[bit_index]);
    end

    // trim
    // each segment follows the summed half current behind its own measured pole
    real trim_current;

    always @* begin
        trim_current = 0.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (trim[bit_index])
                trim_current += LSB * weight[bit_index][hs] * segment[bit_index];
    end

    // mirrors
    // each diode carries i_b less the input current, and the second group mirrors the
    // summed half currents behind the pole of its large gate node
    always @* begin
        current_a = bias_a[hs] - diode_a;
        current_b = bias_b[hs] - diode_b;
        summed = alpha_5[hs] * current_a + alpha_6[hs] * current_b;
        i_outa = beta_a[hs] * summed_late + trim_current - alpha_a[hs] * current_a;
        i_outb = beta_b[hs] * summed_late - alpha_b[hs] * current_b;
        v_ina = input_voltage[hs] + input_resistance[hs] * input_a + input_inductance[hs] * slope_a;
        v_inb = input_voltage[hs] + input_resistance[hs] * input_b + input_inductance[hs] * slope_b;
    end

endmodule
