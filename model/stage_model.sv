// Stage real-number model
`timescale 1ns / 1ps

module stage_model #(
    // capacitors of the stage, per side
    parameter real CS = 0.0,
    parameter real CF = 0.0,

    // loop, at IBIAS_NOMINAL
    parameter real BETA = 0.0,
    parameter real TAU = 0.0,
    parameter real TAU2 = 0.0,
    parameter real GM = 0.0,
    parameter real GAIN = 0.0,
    parameter real OTA_MAX = 0.0,

    // enhancer
    parameter real SRE_THRESHOLD = 0.0,
    parameter real SRE_PEAK = 0.0,
    parameter real SRE_PEAK_INPUT = 0.0,
    parameter real SRE_KNEE = 0.0,
    parameter real SRE_LAG = 0.0,

    // bias dependence
    parameter real IBIAS_NOMINAL = 0.0,
    parameter real GM_EXPONENT = 0.0,
    parameter real OTA_MAX_EXPONENT = 0.0,
    parameter real SRE_EXPONENT = 0.0,

    // noise and integration
    parameter real TEMPERATURE = 27.0,
    parameter real STEP = 0.01
) (
    input logic p1,
    input logic p2,
    input real vin,
    input real ibias,
    input logic ktc_on,
    input integer seed_start,
    output real vout,
    output real vsum,
    output real isre
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CSUM = CF / BETA;
    localparam real CLOAD_EFF = TAU * BETA * GM;
    localparam real KTC_RMS = $sqrt(2.0 * BOLTZMANN * (TEMPERATURE + 273.15) * CSUM) / CS;

    real sampled = 0.0;
    real charge = 0.0;
    real gm_now;
    real ota_max_now;
    real sre_peak_now;
    real vid;
    real drive;
    real ota_current;
    real ota_out = 0.0;
    real sre_target;
    integer seed;

    // Enhancer current against the summing-node voltage, scaled so that SRE_PEAK_INPUT gives SRE_PEAK
    function automatic real sre_static(input real voltage, input real peak);
        real magnitude;
        real sign;
        magnitude = voltage < 0.0 ? -voltage : voltage;
        sign = voltage < 0.0 ? -1.0 : 1.0;
        if (magnitude <= SRE_THRESHOLD)
            return 0.0;
        return sign * peak * tanh_of((magnitude - SRE_THRESHOLD) / SRE_KNEE)
            / tanh_of((SRE_PEAK_INPUT - SRE_THRESHOLD) / SRE_KNEE);
    endfunction

    function automatic real tanh_of(input real x);
        real e;
        if (x > 20.0)
            return 1.0;
        if (x < -20.0)
            return -1.0;
        e = $exp(2.0 * x);
        return (e - 1.0) / (e + 1.0);
    endfunction

    // Output voltage from the charge on the output node and the sampled input
    function automatic real output_of(input real q, input real held);
        return (q - CF * CS * held / CSUM) / CLOAD_EFF;
    endfunction

    // Check the extracted parameters
    initial begin
        if (CS <= 0.0 || CF <= 0.0 || BETA <= 0.0 || BETA >= 1.0 || TAU <= 0.0 || TAU2 <= 0.0 || GM <= 0.0 || GAIN <= 1.0 || OTA_MAX <= 0.0
                || SRE_THRESHOLD <= 0.0 || SRE_PEAK <= 0.0 || SRE_PEAK_INPUT <= SRE_THRESHOLD
                || SRE_KNEE <= 0.0 || SRE_LAG <= 0.0 || IBIAS_NOMINAL <= 0.0 || STEP <= 0.0)
            $fatal(1, "stage_model: a parameter is missing or out of range");
        if (TAU2 < 10.0 * STEP * 1.0e-9)
            $fatal(1, "stage_model: TAU2 is shorter than ten integration steps");
        if (CLOAD_EFF <= CF * (1.0 - BETA))
            $fatal(1, "stage_model: TAU, BETA and GM give a load below the feedback capacitor's share");
        seed = seed_start;
        vout = 0.0;
        vsum = 0.0;
        isre = 0.0;
    end

    // Sample the input with its kT/C noise as the top plates open
    always @(negedge p1) begin
        sampled = vin;
        if (ktc_on)
            sampled = sampled + KTC_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
    end

    // Reset the output and the enhancer in p1
    always @(posedge p1) begin
        charge = 0.0;
        vout = 0.0;
        vsum = 0.0;
        isre = 0.0;
        ota_out = 0.0;
    end

    // Amplify in p2
    initial forever begin
        #(STEP);
        if (p2) begin
            gm_now = GM * (ibias / IBIAS_NOMINAL) ** GM_EXPONENT;
            ota_max_now = OTA_MAX * (ibias / IBIAS_NOMINAL) ** OTA_MAX_EXPONENT;
            sre_peak_now = SRE_PEAK * (ibias / IBIAS_NOMINAL) ** SRE_EXPONENT;

            // summing nodes after the bottom-plate short
            vout = output_of(charge, sampled);
            vsum = (CS * sampled - CF * vout) / CSUM;
            vid = vsum;

            // amplifier with finite gain and a limited current, its output current behind the loop's second
            // pole, whose time constant TAU2 gives the loop its phase margin
            drive = vid - vout / GAIN;
            ota_current = ota_max_now * tanh_of(gm_now * drive / (2.0 * ota_max_now));
            ota_out = ota_out + (ota_current - ota_out) * (STEP * 1.0e-9) / TAU2;

            // enhancer behind its lag
            sre_target = sre_static(vid, sre_peak_now);
            isre = isre + (sre_target - isre) * (STEP * 1.0e-9) / SRE_LAG;

            charge = charge + 2.0 * (ota_out + isre) * STEP * 1.0e-9;
            vout = output_of(charge, sampled);
        end
    end

endmodule
