// ostrimref: behavioural model of the trimmed 1.2 V reference, coefficients from ostrimref/model_fit.py

`include "constants.vams"
`include "disciplines.vams"

module ostrimref_va(vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, trim5);
    inout vdd, vss, vref;
    input trim0, trim1, trim2, trim3, trim4, trim5;
    electrical vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, trim5;
    electrical lowpass;

    // core: VCORE = A + B*T + C*T*ln(T), T in kelvin, at 3.6 V
    parameter real core_a = 1.1 from (0:inf);
    parameter real core_b = 0.0;
    parameter real core_c = 0.0;
    parameter real tap = 0.8275 from (0:1);

    // amplifier offset at 3.6 V, in powers of (T - tref)
    parameter real vos_0 = 0.0;
    parameter real vos_1 = 0.0;
    parameter real vos_2 = 0.0;

    // supply term at the amplifier's input, in powers of (T - tref) and (VDD - vnom)
    parameter real line_01 = 0.0;
    parameter real line_02 = 0.0;
    parameter real line_11 = 0.0;
    parameter real line_12 = 0.0;
    parameter real line_21 = 0.0;
    parameter real line_22 = 0.0;

    // supply ripple above the DC term: a high-pass of one pole
    parameter real ripple_gain = 0.0;
    parameter real ripple_pole_hz = 1e4 from (0:inf);

    // trim law in resistor units, switch on-resistance in powers of (T - tref) and (VDD - vnom)
    parameter real top_units = 26 from (0:inf);
    parameter real fixed_units = 62 from (0:inf);
    parameter real segment0_units = 1 from [0:inf);
    parameter real segment1_units = 2 from [0:inf);
    parameter real segment2_units = 4 from [0:inf);
    parameter real segment3_units = 8 from [0:inf);
    parameter real segment4_units = 16 from [0:inf);
    parameter real segment5_units = 32 from [0:inf);
    parameter real ron_units = 0.0243 from [0:inf);
    parameter real ron_1 = 0.0;
    parameter real ron_2 = 0.0;
    parameter real ron_v = 0.0;

    parameter real tref = 300.15 from (0:inf);
    parameter real vnom = 3.6 from (0:inf);
    parameter real rout = 1.0 from (0:inf);

    // A pin counts as high above half the supply. The tanh keeps the law smooth for
    // the solver, and at static levels it gives 0 or 1 to many digits.
    parameter real trim_width = 0.02 from (0:inf);

    real supply, temp_k, dt, dv;
    real bit0, bit1, bit2, bit3, bit4, bit5;
    real ron, bottom, gain, vcore, vos, line, vout;

    analog begin
        supply = V(vdd, vss);
        temp_k = $temperature;
        dt = temp_k - tref;
        dv = supply - vnom;

        // trim code
        bit0 = 0.5 * (1 + tanh((V(trim0, vss) - 0.5 * supply) / trim_width));
        bit1 = 0.5 * (1 + tanh((V(trim1, vss) - 0.5 * supply) / trim_width));
        bit2 = 0.5 * (1 + tanh((V(trim2, vss) - 0.5 * supply) / trim_width));
        bit3 = 0.5 * (1 + tanh((V(trim3, vss) - 0.5 * supply) / trim_width));
        bit4 = 0.5 * (1 + tanh((V(trim4, vss) - 0.5 * supply) / trim_width));
        bit5 = 0.5 * (1 + tanh((V(trim5, vss) - 0.5 * supply) / trim_width));

        // trim law
        ron = ron_units * (1 + ron_1 * dt + ron_2 * dt * dt + ron_v * dv);
        bottom = fixed_units
            + segment0_units * (1 - bit0) + segment1_units * (1 - bit1)
            + segment2_units * (1 - bit2) + segment3_units * (1 - bit3)
            + segment4_units * (1 - bit4) + segment5_units * (1 - bit5)
            + ron * (bit0 + bit1 + bit2 + bit3 + bit4 + bit5);
        gain = 1 + top_units / bottom;

        // core, offset and supply term
        vcore = core_a + core_b * temp_k + core_c * temp_k * ln(temp_k);
        vos = vos_0 + vos_1 * dt + vos_2 * dt * dt;
        line = (line_01 + line_11 * dt + line_21 * dt * dt) * dv
            + (line_02 + line_12 * dt + line_22 * dt * dt) * dv * dv;

        // supply ripple: lowpass follows VDD through one pole, so VDD - lowpass is the high-pass part
        I(lowpass, vss) <+ V(lowpass, vss) - supply;
        I(lowpass, vss) <+ ddt(V(lowpass, vss)) / (`M_TWO_PI * ripple_pole_hz);

        vout = gain * (tap * vcore + vos + line) + ripple_gain * (supply - V(lowpass, vss));
        I(vref, vss) <+ (V(vref, vss) - vout) / rout;
    end
endmodule
