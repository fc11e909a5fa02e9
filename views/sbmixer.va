// Behavioural model of sbmixer: conversion gain, IF poles and DC level, offset and the 5-bit trim DAC.

`include "disciplines.vams"
`include "constants.vams"

module sbmixer(VDD, VSS, RF, LOP, LON, IFP, IFN, D0, D1, D2, D3, D4);
    inout VDD, VSS, RF, LOP, LON, IFP, IFN, D0, D1, D2, D3, D4;
    electrical VDD, VSS, RF, LOP, LON, IFP, IFN, D0, D1, D2, D3, D4;
    electrical gate, load_p, load_n;

    // PARAMETERS
    // The defaults are the block's at tt (views note, Model).
    parameter real gain_db = 10.036;                          // conversion gain at low IF, V(IFP, IFN) over V(RF)
    parameter real first_pole = 43.9e6 from (0:inf);          // load resistor against twice CIF (Hz)
    parameter real second_pole = 54.4e6 from (0:inf);         // R2 against C2, without the next stage (Hz)
    parameter real load_resistance = 493.7 from (0:inf);      // RL of each side (ohm)
    parameter real output_resistance = 1945 from (0:inf);     // R2 of each side (ohm)
    parameter real if_level = 0.9079 from (0:inf);            // IF DC level at code 0 and vdd_nominal (V)
    parameter real vdd_nominal = 1.2 from (0:inf);
    parameter real offset = -0.963e-3;                        // V(IFP, IFN) at code 0 (V)
    parameter real dac_current = 3.725e-6 from [0:inf);       // DAC current per code through one load (A)
    parameter real supply = 1.2526e-3 from (0:inf);           // supply current at code 0 (A)
    parameter real coupling = 3.085e-12 from (0:inf);         // CRF (F)
    parameter real gate_capacitance = 0.240e-12 from [0:inf); // M1's input capacitance behind CRF (F)
    parameter real bias_resistance = 19.44e3 from (0:inf);    // RB1 (ohm)
    parameter real lo_amplitude = 0.6 from (0:inf);           // differential LO peak at the pins for gain_db (V)
    parameter real lo_scale = 0.186 from (0:inf);             // differential LO voltage over which the pair steers (V)
    parameter real code_margin = 0.05 from [0:inf);           // allowance of a code input beyond the rails (V)

    real vdd, level[0:4], magnitude, sign, trim;
    real fundamental, angle, transconductance, tail_dc, tail, steering, lo_rate, c_load, c_output;
    integer bit, phase;

    analog begin
        vdd = V(VDD, VSS);

        // CODE INPUTS
        // Each bit switches at half the supply, over a few mV, so that a slow edge stays solvable.
        level[0] = V(D0, VSS);
        level[1] = V(D1, VSS);
        level[2] = V(D2, VSS);
        level[3] = V(D3, VSS);
        level[4] = V(D4, VSS);
        for (bit = 0; bit < 5; bit = bit + 1) begin
            if (level[bit] < -code_margin || level[bit] > vdd + code_margin) begin
                $fatal(1, "sbmixer: D%d at %g V lies outside 0 to VDD (%g V)", bit, level[bit], vdd);
            end
            level[bit] = 0.5 * (1 + tanh((level[bit] - vdd / 2) / 0.005));
        end
        magnitude = level[0] + 2 * level[1] + 4 * level[2] + 8 * level[3];
        sign = level[4];
        trim = magnitude * dac_current;

        // TRANSCONDUCTOR
        // The RF reaches M1's gate through CRF against the gate capacitance, and RB1 sets the high-pass.
        I(RF, gate) <+ coupling * ddt(V(RF, gate));
        I(gate, VSS) <+ gate_capacitance * ddt(V(gate, VSS)) + V(gate, VSS) / bias_resistance;
        // gain_db holds at lo_amplitude, where the steering's fundamental is below a square wave's 4/pi.
        fundamental = 0;
        for (phase = 0; phase < 32; phase = phase + 1) begin
            angle = 2 * `M_PI * phase / 32;
            fundamental = fundamental + tanh(lo_amplitude * sin(angle) / lo_scale) * sin(angle) / 16;
        end
        transconductance = pow(10, gain_db / 20) * 2 / (fundamental * load_resistance)
                           * (coupling + gate_capacitance) / coupling;
        tail_dc = 2 * (vdd_nominal - if_level) / load_resistance;
        if (supply < tail_dc) begin
            $fatal(1, "sbmixer: supply %g A is below the loads' %g A", supply, tail_dc);
        end
        tail = tail_dc + transconductance * V(gate, VSS);

        // SWITCHING PAIR
        // A high LOP steers the tail current into the IFP side's load, as M2 does.
        steering = tanh(V(LOP, LON) / lo_scale);

        // The steered current charges no capacitance of its own, so the simulator's error control cannot see the
        // LO crossings. Bound the step there to a quarter of the time that the LO takes to cross lo_scale. Without
        // the bound, at 12 steps an LO period, the mean at code -1 came out 60 % of one code low, and with twice
        // the bound the gain at a 10 ps step came out 0.09 dB low.
        lo_rate = abs(ddt(V(LOP, LON)));
        if (lo_rate > 1) begin
            $bound_step(0.25 * lo_scale / lo_rate);
        end
        I(load_p, VSS) <+ tail * (1 + steering) / 2 - offset / (2 * load_resistance) + sign * trim;
        I(load_n, VSS) <+ tail * (1 - steering) / 2 + offset / (2 * load_resistance) + (1 - sign) * trim;

        // LOADS AND IF POLES
        c_load = 1 / (4 * `M_PI * first_pole * load_resistance);
        c_output = 1 / (2 * `M_PI * second_pole * output_resistance);
        I(VDD, load_p) <+ V(VDD, load_p) / load_resistance;
        I(VDD, load_n) <+ V(VDD, load_n) / load_resistance;
        I(load_p, load_n) <+ c_load * ddt(V(load_p, load_n));
        I(load_p, IFP) <+ V(load_p, IFP) / output_resistance;
        I(load_n, IFN) <+ V(load_n, IFN) / output_resistance;
        I(IFP, VSS) <+ c_output * ddt(V(IFP, VSS));
        I(IFN, VSS) <+ c_output * ddt(V(IFN, VSS));

        // BIAS BRANCHES
        I(VDD, VSS) <+ supply - tail_dc;
    end
endmodule
