// Stage model testbench
`timescale 1ns / 1ps

module stage_tb;

    // stage, from the model bench
    parameter real CS = 0.0;
    parameter real CF = 0.0;
    parameter real BETA = 0.0;
    parameter real TAU = 0.0;
    parameter real TAU2 = 0.0;
    parameter real GM = 0.0;
    parameter real GAIN = 0.0;
    parameter real OTA_MAX = 0.0;
    parameter real SRE_THRESHOLD = 0.0;
    parameter real SRE_PEAK = 0.0;
    parameter real SRE_PEAK_INPUT = 0.0;
    parameter real SRE_KNEE = 0.0;
    parameter real SRE_LAG = 0.0;
    parameter real GM_EXPONENT = 0.0;
    parameter real OTA_MAX_EXPONENT = 0.0;
    parameter real SRE_EXPONENT = 0.0;
    parameter real TEMPERATURE = 27.0;

    // bias, from the model bench
    parameter real IBIAS_ZERO = 0.0;
    parameter real STEP0 = 0.0;
    parameter real STEP1 = 0.0;
    parameter real STEP2 = 0.0;
    parameter real STEP3 = 0.0;

    localparam logic [3:0] NOMINAL_CODE = 4'd6;
    localparam real IBIAS_NOMINAL = IBIAS_ZERO + STEP1 + STEP2;
    localparam real PERIOD = 200.0;
    localparam real WAVE_STEP = 0.1;

    logic p1 = 1'b1;
    logic p2 = 1'b0;
    logic [3:0] trim;
    logic ktc_on = 1'b1;
    integer seed = 1;
    real iref_scale = 1.0;
    real vin = 0.0;
    real ibias;
    real vout;
    real vsum;
    real isre;

    integer trim_value;
    integer ktc_value;
    integer samples_file;
    integer record_file = 0;
    integer wave_file = 0;
    integer count = 0;
    integer status;
    real value;
    real inputs [$];
    string path;

    bias_model #(
        .IBIAS_ZERO(IBIAS_ZERO), .STEP0(STEP0), .STEP1(STEP1), .STEP2(STEP2), .STEP3(STEP3)
    ) bias (
        .trim(trim), .iref_scale(iref_scale), .ibias(ibias)
    );

    stage_model #(
        .CS(CS), .CF(CF), .BETA(BETA), .TAU(TAU), .TAU2(TAU2), .GM(GM), .GAIN(GAIN), .OTA_MAX(OTA_MAX),
        .SRE_THRESHOLD(SRE_THRESHOLD), .SRE_PEAK(SRE_PEAK), .SRE_PEAK_INPUT(SRE_PEAK_INPUT),
        .SRE_KNEE(SRE_KNEE), .SRE_LAG(SRE_LAG), .IBIAS_NOMINAL(IBIAS_NOMINAL),
        .GM_EXPONENT(GM_EXPONENT), .OTA_MAX_EXPONENT(OTA_MAX_EXPONENT), .SRE_EXPONENT(SRE_EXPONENT),
        .TEMPERATURE(TEMPERATURE)
    ) stage (
        .p1(p1), .p2(p2), .vin(vin), .ibias(ibias), .ktc_on(ktc_on), .seed_start(seed),
        .vout(vout), .vsum(vsum), .isre(isre)
    );

    // Write the output every WAVE_STEP when asked
    initial begin
        wait (wave_file != 0);
        forever begin
            $fwrite(wave_file, "%.6e %.9e %.9e %.9e\n", $realtime * 1.0e-9, vout, vsum, isre);
            #(WAVE_STEP);
        end
    end

    // Set the trim code just after time zero, so the bias model sees a change from unknown
    initial begin
        trim_value = NOMINAL_CODE;
        if ($value$plusargs("trim=%d", trim_value) && (trim_value < 0 || trim_value > 15))
            $fatal(1, "model: trim code %0d out of range", trim_value);
        if ($value$plusargs("iref_scale=%f", value))
            iref_scale = value;
        #0.001 trim = trim_value[3:0];
    end

    // Report the bias current once the bias model has settled
    initial begin
        #1;
        $display("model: trim %0d, reference %.3f of nominal, bias current %.6e A", trim, iref_scale, ibias);
        if (ibias <= 0.0)
            $fatal(1, "model: no bias current");
        if ($test$plusargs("bias_only"))
            $finish;
    end

    initial if (!$test$plusargs("bias_only")) begin
        // read the options
        if ($value$plusargs("seed=%d", status))
            seed = status;
        if ($value$plusargs("ktc=%d", ktc_value))
            ktc_on = ktc_value != 0;

        // read the input samples, one differential voltage a line
        if (!$value$plusargs("samples=%s", path))
            $fatal(1, "model: no +samples file");
        samples_file = $fopen(path, "r");
        if (samples_file == 0)
            $fatal(1, "model: cannot read %s", path);
        while (!$feof(samples_file)) begin
            status = $fscanf(samples_file, "%f\n", value);
            if (status == 1)
                inputs.push_back(value);
            else if (!$feof(samples_file))
                $fatal(1, "model: %s line %0d is not a number", path, inputs.size() + 1);
        end
        $fclose(samples_file);
        if (inputs.size() == 0)
            $fatal(1, "model: %s holds no samples", path);

        // open the records
        if ($value$plusargs("record=%s", path)) begin
            record_file = $fopen(path, "w");
            $fwrite(record_file, "cycle vin vout\n");
        end
        if ($value$plusargs("wave=%s", path)) begin
            wave_file = $fopen(path, "w");
            $fwrite(wave_file, "time vod vsum isre\n");
        end

        // run a lead-in cycle at zero input, then one cycle a sample
        vin = 0.0;
        for (count = 0; count <= inputs.size(); count = count + 1) begin
            p1 = 1'b1;
            #97.1 p1 = 1'b0;
            #3.0 p2 = 1'b1;
            #96.4;
            if (record_file != 0 && count > 0)
                $fwrite(record_file, "%0d %.9e %.9e\n", count, vin, vout);
            #0.5 p2 = 1'b0;
            #1.5;
            if (count < inputs.size())
                vin = inputs[count];
            #1.5;
        end
        if (record_file != 0)
            $fclose(record_file);
        if (wave_file != 0)
            $fclose(wave_file);
        $display("model: %0d samples done", inputs.size());
        $finish;
    end

endmodule
