// =============================================================================
// ganvar_model.sv   Real-number model of the Ganvar loop
// =============================================================================

`timescale 1ns / 1ps

module ganvar_model #(
    // Input range
    parameter real FULL_SCALE    = 0.6,      // differential peak, V

    // First integrator, from int1_dc and int1_hold (volts of X1 per period)
    parameter real DAC_STEP      = 0.3,      // a: X1 step for y = +/-1
    parameter real INPUT_GAIN    = 1.0,      // g: input charge over DAC charge
    parameter real OFFSET_STEP   = 0.0,      // o: X1 step with no input
    parameter real LEAK1         = 0.0,      // X1 lost per period per volt of X1

    // First-integrator settling of X1 from VCM, fitted per range
    parameter real TAU_NS        = 1.0,
    parameter real SLEW_V_NS     = 1.0e3,    // differential slew rate of X1
    parameter real WINDOW_NS     = 90.0,     // P2 time left once X1 starts to move

    // Second integrator, from its capacitors and the measured A0
    parameter real A2            = 0.25,
    parameter real LEAK2         = 0.0,

    // Summer weights and the quantizer, from quant_resolve
    parameter real F1            = 2.0,
    parameter real F2            = 8.0,
    parameter real SUMMER_GAIN   = 0.05,     // V at the comparator per unit of v
    parameter real COMP_OFFSET   = 0.0,      // V at the comparator
    parameter real COMP_HYST     = 0.0,      // V at the comparator, both thresholds

    // Clipping, from amp_gain
    parameter real SWING1        = 10.0,     // largest |X1|, V differential
    parameter real SWING2        = 10.0,

    // Noise, input-referred in-band rms from .noise, 0 for none
    parameter real NOISE_UV      = 0.0,
    parameter int  SEED          = 1,
    parameter int  OSR           = 128
) (
    input  logic clk,
    input  logic rst_n,
    input  real  vin,          // differential input, V
    input  logic replay,       // 1: the DAC follows replay_bit
    input  logic replay_bit,
    output logic dout,
    output real  x1,           // X1 at the end of P2, V differential
    output real  x2            // X2 at the end of P1, V differential
);

    // X1 and X2 are held in volts. The summer weighs them against the input
    // through Cff1, Cff2 and Cff0 times the full scale, which is 0.06 pC/V on
    // both ranges, so one unit of the loop's state is 0.6 V at X1 and X2.
    localparam real STATE_UNIT = 0.6;

    int  seed = SEED;
    real noise_sigma;
    real u, v, y, ylast, threshold, step, target;

    initial noise_sigma = 1.0e-6 * NOISE_UV * $sqrt(OSR);

    // Gaussian sample, in volts
    function automatic real gauss();
        return noise_sigma * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit)  return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // Excursion reached after slewing and exponential settling in the P2
    // window. X1 is parked at VCM in P1, so every P2 starts from zero.
    function automatic real settle(input real delta);
        real size, t_slew;
        size = (delta < 0.0) ? -delta : delta;
        if (size <= SLEW_V_NS * TAU_NS)
            return delta * (1.0 - $exp(-WINDOW_NS / TAU_NS));
        t_slew = size / SLEW_V_NS - TAU_NS;
        if (t_slew >= WINDOW_NS)
            return (delta < 0.0 ? -1.0 : 1.0) * SLEW_V_NS * WINDOW_NS;
        return delta - (delta < 0.0 ? -1.0 : 1.0) * SLEW_V_NS * TAU_NS
                       * $exp(-(WINDOW_NS - t_slew) / TAU_NS);
    endfunction

    // One period: P1 samples u, int2 integrates X1 and the quantizer
    // decides; P2 integrates u against the decision into X1.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1    = 0.0;
            x2    = 0.0;
            ylast = -1.0;
            dout  = 1'b0;
        end else begin
            u = vin / FULL_SCALE + gauss() / FULL_SCALE;

            x2 = clip((1.0 - LEAK2) * x2 + A2 * x1, SWING2);
            v  = u + (F1 * x1 + F2 * x2) / STATE_UNIT;

            threshold = (COMP_OFFSET - 0.5 * COMP_HYST * ylast) / SUMMER_GAIN;
            y = (v > threshold) ? 1.0 : -1.0;
            ylast = y;
            dout  = (y > 0.0);
            if (replay) y = replay_bit ? 1.0 : -1.0;

            step   = DAC_STEP * (INPUT_GAIN * u - y) + OFFSET_STEP;
            target = x1 + step - LEAK1 * x1;
            x1     = clip(settle(target), SWING1);
        end
    end

endmodule
