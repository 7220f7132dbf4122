// azotick behavioural model: phase integrator of the relaxation oscillator
`include "disciplines.vams"
`include "constants.vams"

module azotick(VDD, VDDD, VSS, OUT);
    inout VDD, VDDD, VSS, OUT;
    electrical VDD, VDDD, VSS, OUT;
    electrical phase;

    // threshold difference VH - VL against temperature, its mean over a cycle of the running oscillator
    parameter real dv0 = 0.3 from (0:inf);
    parameter real dv1 = 0.0;
    parameter real dv2 = 0.0;
    parameter real dv3 = 0.0;

    // ramp slope I_osc / C of the capacitor, 2 dv over the time both ramps spend between VH and VL
    parameter real slope0 = 62e3 from (0:inf);
    parameter real slope1 = 0.0;
    parameter real slope2 = 0.0;
    parameter real slope3 = 0.0;

    // loop delay: a quarter of what the capacitor cycle holds beyond its two ramps between VH and VL,
    // the comparator, latch and switch at each threshold with the ramp's overshoot and return
    parameter real delay0 = 170e-9 from [0:inf);
    parameter real delay1 = 0.0;
    parameter real delay2 = 0.0;
    parameter real delay3 = 0.0;

    // relative change of each against VDD, a quadratic about vdd0 whose coefficients move linearly
    // with temperature: dv_vdd1 + dv_vdd1_t * (T - tnom) per volt, dv_vdd2 + dv_vdd2_t * (T - tnom) per volt squared
    parameter real vdd0 = 1.8 from (0:inf);
    parameter real dv_vdd1 = 0.0;
    parameter real dv_vdd2 = 0.0;
    parameter real dv_vdd1_t = 0.0;
    parameter real dv_vdd2_t = 0.0;
    parameter real slope_vdd1 = 0.0;
    parameter real slope_vdd2 = 0.0;
    parameter real slope_vdd1_t = 0.0;
    parameter real slope_vdd2_t = 0.0;
    parameter real delay_vdd1 = 0.0;
    parameter real delay_vdd2 = 0.0;
    parameter real delay_vdd1_t = 0.0;
    parameter real delay_vdd2_t = 0.0;

    // temperature origin of the polynomials, and the edge sharpness of OUT
    parameter real tnom = 27.0;
    parameter real sharpness = 20.0 from (0:inf);

    // supply currents
    parameter real idd = 4.3e-6 from [0:inf);
    parameter real iddd = 0.3e-6 from [0:inf);

    real x, supply, dv, slope, delay, frequency;

    analog begin
        x = $temperature - `P_CELSIUS0 - tnom;
        supply = V(VDD, VSS) - vdd0;

        dv = (dv0 + x * (dv1 + x * (dv2 + x * dv3)))
             * (1.0 + supply * ((dv_vdd1 + dv_vdd1_t * x) + supply * (dv_vdd2 + dv_vdd2_t * x)));
        slope = (slope0 + x * (slope1 + x * (slope2 + x * slope3)))
                * (1.0 + supply * ((slope_vdd1 + slope_vdd1_t * x) + supply * (slope_vdd2 + slope_vdd2_t * x)));
        delay = (delay0 + x * (delay1 + x * (delay2 + x * delay3)))
                * (1.0 + supply * ((delay_vdd1 + delay_vdd1_t * x) + supply * (delay_vdd2 + delay_vdd2_t * x)));

        // two ramps across dv, and a loop delay at each of the four threshold passes
        frequency = 1.0 / (2.0 * dv / slope + 4.0 * delay);

        // phase in cycles on a 1 F node; its rate is the frequency
        I(phase) <+ ddt(V(phase)) - frequency;

        // OUT rises at each whole cycle, with edges set by sharpness
        V(OUT, VSS) <+ V(VDDD, VSS) * 0.5 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * V(phase))));

        I(VDD, VSS) <+ idd;
        I(VDDD, VSS) <+ iddd;
    end
endmodule
