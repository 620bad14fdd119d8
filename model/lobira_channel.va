// Lobira channel, behavioural model with the ports of lobira_channel
`include "constants.vams"
`include "disciplines.vams"

module lobira_channel(vdda, vss, en, sleep, sel0, sel1, run, vin, trim0, trim1, trim2, trim3, trim4, fout, ready,
                      ref_ready);
    inout vdda, vss, en, sleep, sel0, sel1, run, vin, trim0, trim1, trim2, trim3, trim4, fout, ready, ref_ready;
    electrical vdda, vss, en, sleep, sel0, sel1, run, vin, trim0, trim1, trim2, trim3, trim4, fout, ready, ref_ready;
    electrical wake, signal, phase, bandgap;

    // converter, twin current against VIN, with a bow that is zero at the two end points
    parameter real converter_gain = 3.333e-6 from (0:inf);      // A/V
    parameter real converter_offset = 0.0;                     // A
    parameter real converter_bend = 0.0;                       // A/V2
    parameter real converter_vin_low = 0.1;                    // V
    parameter real converter_vin_high = 0.5;                   // V

    // mirror, stage 1 ratio and stage 2 gain of each trim bit
    parameter real stage1_ratio = 0.2083 from (0:inf);
    parameter real stage2_fixed = 0.1468 from [0:inf);
    parameter real stage2_bit0 = 0.00565 from [0:inf);
    parameter real stage2_bit1 = 0.0113 from [0:inf);
    parameter real stage2_bit2 = 0.0226 from [0:inf);
    parameter real stage2_bit3 = 0.0452 from [0:inf);
    parameter real stage2_bit4 = 0.0904 from [0:inf);
    parameter real icomp = 0.38e-6 from [0:inf);                // A, sunk at the stage 2 input at icomp_vin
    parameter real icomp_slope = 0.0;                          // A/V, falls as the stage 2 input rises
    parameter real icomp_vin = 0.3;                            // V

    // bandgap references, straight lines in temperature through their values at 27 C
    parameter real vref_low = 0.15 from (0:inf);                // V
    parameter real vref_high = 0.45 from (0:inf);               // V
    parameter real vref_low_slope = 0.0;                       // V/K
    parameter real vref_high_slope = 0.0;                      // V/K
    parameter real ref_ready_delay = 20e-6 from (0:inf);        // s, bandgap enable to ref_ready

    // ring frequency through two measured points, with a bow that is zero at both
    parameter real ring_current_low = 100e-9 from (0:inf);      // A
    parameter real ring_frequency_low = 36e3 from (0:inf);      // Hz
    parameter real ring_current_high = 200e-9 from (0:inf);
    parameter real ring_frequency_high = 72e3 from (0:inf);
    parameter real ring_bend = 0.0;                            // Hz/A2

    // mismatch, as a relative frequency error of spread times a standard normal sample
    parameter real spread = 0.0 from [0:inf);
    parameter real sample = 0.0;

    // wake-up and supply
    parameter real ready_delay = 7e-6 from (0:inf);             // s, reference start-up
    parameter real settle_time = 10e-6 from (0:inf);            // s, converter and mirror settling
    parameter real park_time = 0.2e-6 from (0:inf);             // s, ring parked by run low
    parameter real supply_current = 6.8e-6 from [0:inf);        // A, analog blocks with EN high
    parameter real output_resistance = 1e3 from (0:inf);        // Ohm, FOUT driver
    parameter real first_edge = 0.106 from (0:0.5);              // periods from run rising to FOUT rising

    // Logic levels are smooth steps 20 mV wide, and FOUT edges take about 1.6% of a period, so the
    // solver sees only continuous functions.
    parameter real level_width = 0.02 from (0:inf);
    parameter real edge_sharpness = 20 from (0:inf);

    real supply, enabled, running, twin, code_gain, target_current, ring, frequency, tilt, shaped;
    real select_low, select_high, input_voltage, reference_on;
    real bit[0:4];

    analog function real level;
        input voltage, supply, width;
        real voltage, supply, width;
        level = 0.5*(1 + tanh((voltage - 0.5*supply)/width));
    endfunction

    analog begin
        supply = V(vdda, vss);
        enabled = level(V(en, vss), supply, level_width)*(1 - level(V(sleep, vss), supply, level_width));
        running = enabled*level(V(run, vss), supply, level_width);

        bit[0] = level(V(trim0, vss), supply, level_width);
        bit[1] = level(V(trim1, vss), supply, level_width);
        bit[2] = level(V(trim2, vss), supply, level_width);
        bit[3] = level(V(trim3, vss), supply, level_width);
        bit[4] = level(V(trim4, vss), supply, level_width);

        // converter input, VIN or one of the references
        select_low = level(V(sel0, vss), supply, level_width)*(1 - level(V(sel1, vss), supply, level_width));
        select_high = level(V(sel1, vss), supply, level_width)*(1 - level(V(sel0, vss), supply, level_width));
        input_voltage = (1 - select_low - select_high)*V(vin, vss)
                        + select_low*(vref_low + vref_low_slope*($temperature - 300.15))
                        + select_high*(vref_high + vref_high_slope*($temperature - 300.15));
        reference_on = enabled*(select_low + select_high);

        // ring current, I = G(code) (s1 twin + icomp)
        twin = converter_gain*input_voltage + converter_offset
               + converter_bend*(input_voltage - converter_vin_low)*(input_voltage - converter_vin_high);
        code_gain = stage2_fixed + bit[0]*stage2_bit0 + bit[1]*stage2_bit1 + bit[2]*stage2_bit2
                    + bit[3]*stage2_bit3 + bit[4]*stage2_bit4;
        target_current = enabled*code_gain*(stage1_ratio*twin + icomp + icomp_slope*(input_voltage - icomp_vin));

        // blocks settle after EN with one time constant, and ready follows the reference
        I(signal) <+ ddt(settle_time*V(signal)) + V(signal) - target_current*1e6;
        I(wake) <+ ddt(ready_delay*V(wake)) + V(wake) - enabled;

        // The bandgap's start-up is a ramp that reaches 1 ref_ready_delay after its enable and stops near
        // 1.5. It discharges a hundred times faster than it charges once the reference is off.
        I(bandgap) <+ ddt(V(bandgap)) - reference_on*0.5*(1 - tanh((V(bandgap) - 1.5)/0.05))/ref_ready_delay
                      + (1 - reference_on)*V(bandgap)/(0.01*ref_ready_delay);

        // frequency against the ring current, scaled by the mismatch sample
        ring = V(signal)*1e-6;
        frequency = ring_frequency_low + (ring_frequency_high - ring_frequency_low)
                    *(ring - ring_current_low)/(ring_current_high - ring_current_low)
                    + ring_bend*(ring - ring_current_low)*(ring - ring_current_high);
        frequency = max(frequency, 0.0)*(1 + spread*sample);

        // phase in cycles, held at zero while the ring is parked
        I(phase) <+ ddt(V(phase)) - running*frequency + (1 - running)*V(phase)/park_time;

        // FOUT low at zero phase, rising first_edge of a period later
        // The transistor ring releases the stage that feeds its output stage first, and the oscillator bench
        // on the extracted ring puts that edge 0.106 of a period after run at tt (0.103 slow, 0.111 fast).
        tilt = sin(`M_TWO_PI*(V(phase) - first_edge));
        shaped = running*supply*0.5*(1 + tanh(edge_sharpness*tilt));
        I(fout, vss) <+ (V(fout, vss) - shaped)/output_resistance;

        I(ready, vss) <+ (V(ready, vss) - supply*level(V(wake), 1.0, 0.05))/output_resistance;
        I(ref_ready, vss) <+ (V(ref_ready, vss) - supply*level(V(bandgap), 2.0, 0.02))/output_resistance;
        I(vdda, vss) <+ enabled*supply_current;
    end
endmodule
