// =============================================================================
// model_tb.sv   Tone testbench of the real-number loop model
// =============================================================================

`timescale 1ns / 1ps

module model_tb #(
    parameter real FULL_SCALE  = 0.6,
    parameter real DAC_STEP    = 0.3,
    parameter real INPUT_GAIN  = 1.0,
    parameter real OFFSET_STEP = 0.0,
    parameter real LEAK1       = 0.0,
    parameter real TAU_NS      = 1.0,
    parameter real SLEW_V_NS   = 1.0e3,
    parameter real WINDOW_NS   = 90.0,
    parameter real A2          = 0.25,
    parameter real LEAK2       = 0.0,
    parameter real F1          = 2.0,
    parameter real F2          = 8.0,
    parameter real SUMMER_GAIN = 0.05,
    parameter real COMP_OFFSET = 0.0,
    parameter real COMP_HYST   = 0.0,
    parameter real SWING1      = 10.0,
    parameter real SWING2      = 10.0,
    parameter real NOISE_UV    = 0.0,
    parameter int  SEED        = 1
);

    localparam real PERIOD_NS = 1.0e9 / 5.12e6;
    localparam real PI        = 3.14159265358979323846;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  vin = 0.0;
    logic dout;
    real  x1, x2;

    ganvar_model #(
        .FULL_SCALE (FULL_SCALE),  .DAC_STEP   (DAC_STEP),   .INPUT_GAIN (INPUT_GAIN),
        .OFFSET_STEP(OFFSET_STEP), .LEAK1      (LEAK1),      .TAU_NS     (TAU_NS),
        .SLEW_V_NS  (SLEW_V_NS),   .WINDOW_NS  (WINDOW_NS),  .A2         (A2),
        .LEAK2      (LEAK2),       .F1         (F1),         .F2         (F2),
        .SUMMER_GAIN(SUMMER_GAIN), .COMP_OFFSET(COMP_OFFSET),
        .COMP_HYST  (COMP_HYST),   .SWING1     (SWING1),     .SWING2     (SWING2),
        .NOISE_UV   (NOISE_UV),    .SEED       (SEED)
    ) dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .replay(1'b0), .replay_bit(1'b0),
        .dout(dout), .x1(x1), .x2(x2)
    );

    // Each run: a coherent tone of tone_bin cycles in record periods,
    // preceded by lead periods that are not written. An optional flicker
    // file adds one input-referred value a period, lead periods first.
    real    amplitude_db, amplitude, x1_peak, x2_peak;
    real    flicker [];
    real    value;
    integer tone_bin, record, lead, file, source, n;
    string  path, flicker_path;

    initial begin
        if (!$value$plusargs("amplitude_db=%f", amplitude_db) || !$value$plusargs("tone_bin=%d", tone_bin)
            || !$value$plusargs("record=%d", record) || !$value$plusargs("lead=%d", lead)
            || !$value$plusargs("out=%s", path)) begin
            $display("model_tb: missing plusarg (amplitude_db, tone_bin, record, lead, out)");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model_tb: cannot write %s", path);
            $fatal(1);
        end
        flicker = new[lead + record];
        foreach (flicker[index]) flicker[index] = 0.0;
        if ($value$plusargs("flicker=%s", flicker_path)) begin
            source = $fopen(flicker_path, "r");
            if (source == 0) begin
                $display("model_tb: cannot read %s", flicker_path);
                $fatal(1);
            end
            // Icarus reads into a plain variable only
            for (n = 0; n < lead + record; n++) begin
                if ($fscanf(source, "%f\n", value) != 1) begin
                    $display("model_tb: %s holds %0d values, %0d are needed", flicker_path, n, lead + record);
                    $fatal(1);
                end
                flicker[n] = value;
            end
            $fclose(source);
        end
        amplitude = FULL_SCALE * 10.0 ** (amplitude_db / 20.0);
        x1_peak = 0.0;
        x2_peak = 0.0;

        #(PERIOD_NS) rst_n = 1'b1;
        for (n = -lead; n < record; n++) begin
            vin = amplitude * $sin(2.0 * PI * tone_bin * n / record) + flicker[n + lead];
            #(PERIOD_NS / 2) clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
            if (n >= 0) begin
                $fwrite(file, "%0d\n", dout);
                if (x1 > x1_peak) x1_peak = x1;
                if (-x1 > x1_peak) x1_peak = -x1;
                if (x2 > x2_peak) x2_peak = x2;
                if (-x2 > x2_peak) x2_peak = -x2;
            end
        end
        $fclose(file);
        $display("x1_peak_v = %.6f", x1_peak);
        $display("x2_peak_v = %.6f", x2_peak);
        $finish;
    end

endmodule
