// =============================================================================
// replay_tb.sv   Model driven by a recorded input and bitstream
// =============================================================================

`timescale 1ns / 1ps

module replay_tb #(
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

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic replay = 1'b0;
    logic replay_bit = 1'b0;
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
        .clk(clk), .rst_n(rst_n), .vin(vin), .replay(replay), .replay_bit(replay_bit),
        .dout(dout), .x1(x1), .x2(x2)
    );

    // Each line of the input file holds one period: the input in volts and
    // the recorded decision (1 or 0). With replay=0 the decision is ignored
    // and the model runs free on the same input.
    real    level;
    integer decision, source, sink, mode, periods, status;
    string  in_path, out_path;

    initial begin
        if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path)
            || !$value$plusargs("replay=%d", mode)) begin
            $display("replay_tb: missing plusarg (in, out, replay)");
            $fatal(1);
        end
        source = $fopen(in_path, "r");
        sink   = $fopen(out_path, "w");
        if (source == 0 || sink == 0) begin
            $display("replay_tb: cannot open %s or %s", in_path, out_path);
            $fatal(1);
        end
        replay = (mode != 0);
        periods = 0;

        #(PERIOD_NS) rst_n = 1'b1;
        while (!$feof(source)) begin
            status = $fscanf(source, "%f %d\n", level, decision);
            if (status != 2) begin
                $display("replay_tb: line %0d of %s is not 'input decision'", periods + 1, in_path);
                $fatal(1);
            end
            vin = level;
            replay_bit = (decision != 0);
            #(PERIOD_NS / 2) clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
            $fwrite(sink, "%.9e %.9e %0d\n", x1, x2, dout);
            periods++;
        end
        $fclose(source);
        $fclose(sink);
        $display("periods = %0d", periods);
        $finish;
    end

endmodule
