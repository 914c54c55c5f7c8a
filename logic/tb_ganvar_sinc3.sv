// =============================================================================
// tb_ganvar_sinc3.sv   Self-checking bench of the sinc3 decimator
// =============================================================================

`timescale 1ns / 1ps

module tb_ganvar_sinc3;

    localparam real T_CLK     = 1.0e3 / 5.12;     // ns, one modulator period
    localparam int  RATIO     = 128;
    localparam int  TAPS      = 3 * (RATIO - 1) + 1;   // 382
    // Samples between the one the decimator registers at an edge and the
    // newest one in the output it writes at a later edge: the bit register,
    // the three integrator registers and the comb reading the last one.
    localparam int  LATENCY   = 4;
    localparam int  FIRST_OUT = 4;                // first valid output after reset
    localparam int  OUT_MAX   = (1 << 21) - 1;
    localparam int  OUT_MIN   = -(1 << 21);

    // Coherent sine: 13 periods in 16384 samples, 4062.5 Hz at 5.12 MHz
    localparam real FULL_SCALE = 0.6;
    localparam real AMPLITUDE  = 0.5;             // -6 dBFS
    localparam int  SINE_N     = 16384;
    localparam int  SINE_M     = 13;

    localparam int  HISTORY    = 65536;
    localparam int  SHOW       = 20;              // failures described in the log

    // -------------------------------------------------------------------------
    // Clock, reset and the loop model
    // -------------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n = 1'b1;             // the decimator's reset
    logic model_rst_n = 1'b1;       // the model's, only at the start
    real  vin = 0.0;
    logic model_dout;
    real  x1, x2;

    always #(T_CLK / 2.0) clk = ~clk;

    ganvar_model model (
        .clk(clk), .rst_n(model_rst_n), .vin(vin),
        .replay(1'b0), .replay_bit(1'b0),
        .dout(model_dout), .x1(x1), .x2(x2)
    );

    // The model sets its bit at a rising edge; the decimator registers it at
    // the next one. The bit is handed over at the falling edge between them,
    // so no edge sees a race between the two.
    typedef enum logic [1:0] {SRC_MODEL, SRC_ONE, SRC_ZERO} source_t;
    source_t source = SRC_MODEL;
    logic    dec_dout = 1'b0;
    source_t dec_sel = SRC_MODEL;   // the source of dec_dout
    int      sine_index = 0;
    int      failures = 0;

    always @(negedge clk) begin
        case (source)
            SRC_ONE:  dec_dout <= 1'b1;
            SRC_ZERO: dec_dout <= 1'b0;
            default:  dec_dout <= model_dout;
        endcase
        dec_sel <= source;
        vin = AMPLITUDE * FULL_SCALE
              * $sin(2.0 * 3.14159265358979323846 * SINE_M * sine_index / SINE_N);
        sine_index = sine_index + 1;
    end

    logic signed [21:0] data;
    logic               valid;

    ganvar_sinc3 dut (
        .clk(clk), .rst_n(rst_n), .dout(dec_dout), .data(data), .valid(valid)
    );

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------

    int h [0:TAPS-1];

    // Three boxcars of RATIO ones, convolved directly
    initial begin : impulse_response
        int h2 [0:2*RATIO-2];
        int sum;
        for (int n = 0; n < 2 * RATIO - 1; n++) begin
            h2[n] = 0;
            for (int k = 0; k < RATIO; k++)
                if (n - k >= 0 && n - k < RATIO) h2[n] += 1;
        end
        sum = 0;
        for (int n = 0; n < TAPS; n++) begin
            h[n] = 0;
            for (int k = 0; k < RATIO; k++)
                if (n - k >= 0 && n - k < 2 * RATIO - 1) h[n] += h2[n - k];
            sum += h[n];
        end
        if (sum != RATIO * RATIO * RATIO) begin
            $display("FAIL impulse response sums to %0d", sum);
            failures = failures + 1;
        end
    end

    // Samples the decimator registered since its reset was last released,
    // hist[1] at the first rising edge with rst_n high
    logic hist [0:HISTORY-1];
    int   edges = 0;                // rising edges since the last release

    function automatic int reference(input int at);
        int y;
        y = 0;
        for (int n = 0; n < TAPS; n++)
            y += hist[at - LATENCY - n] ? h[n] : -h[n];
        if (y > OUT_MAX) y = OUT_MAX;
        if (y < OUT_MIN) y = OUT_MIN;
        return y;
    endfunction

    // 1 if every sample of the window of the output written at edge "at" is b
    function automatic bit window_all(input int at, input logic b);
        for (int n = 0; n < TAPS; n++)
            if (hist[at - LATENCY - n] !== b) return 1'b0;
        return 1'b1;
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    bit  armed = 1'b0;              // reset has been asserted once
    int  compared = 0, saturated_hi = 0, saturated_lo = 0;
    int  sine_peak = 0;
    bit  sine_window;               // the window of this output holds only model bits

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= SHOW)
            $display("FAIL at %0t, edge %0d after release: %s", $time, edges, what);
    endtask

    task automatic check_known(input string where);
        if ($isunknown(data) || $isunknown(valid))
            fail($sformatf("data %b valid %b unknown at the %s", data, valid, where));
    endtask

    // The source of the sample registered at each edge, for the sine peak
    source_t hist_source [0:HISTORY-1];

    always @(posedge clk) begin
        if (armed) check_known("rising edge");
        if (rst_n === 1'b1) begin
            edges = edges + 1;
            if (edges >= HISTORY) begin
                fail("history overflow");
                edges = HISTORY - 1;
            end
            hist[edges]        = dec_dout;
            hist_source[edges] = dec_sel;
        end
    end

    // What each edge's output must be is judged at the following falling edge
    always @(negedge clk) begin : judge
        int expected, got;
        bit due;
        if (armed) begin
            check_known("falling edge");
            if (rst_n !== 1'b1) begin
                if (data !== 22'sd0 || valid !== 1'b0)
                    fail($sformatf("data %0d valid %b during reset", data, valid));
            end else begin
                due = (edges % RATIO == 0) && (edges / RATIO >= FIRST_OUT);
                if (valid !== due)
                    fail($sformatf("valid %b, expected %b", valid, due));
                if (valid === 1'b1 && due) begin
                    expected = reference(edges);
                    got = data;
                    compared = compared + 1;
                    if (got != expected)
                        fail($sformatf("data %0d, expected %0d", got, expected));
                    if (window_all(edges, 1'b1)) begin
                        saturated_hi = saturated_hi + 1;
                        if (got != OUT_MAX)
                            fail($sformatf("constant 1 reads %0d, not %0d", got, OUT_MAX));
                    end
                    if (window_all(edges, 1'b0)) begin
                        saturated_lo = saturated_lo + 1;
                        if (got != OUT_MIN)
                            fail($sformatf("constant 0 reads %0d, not %0d", got, OUT_MIN));
                    end
                    sine_window = 1'b1;
                    for (int n = 0; n < TAPS; n++)
                        if (hist_source[edges - LATENCY - n] != SRC_MODEL) sine_window = 1'b0;
                    if (sine_window) begin
                        if (got > sine_peak)  sine_peak = got;
                        if (-got > sine_peak) sine_peak = -got;
                    end
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Waits n rising edges, then a quarter period, off any edge
    task automatic periods(input int n);
        repeat (n) @(posedge clk);
        #(T_CLK / 4.0);
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        if (data !== 22'sd0 || valid !== 1'b0)
            fail($sformatf("data %0d valid %b just after reset was asserted", data, valid));
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        edges = 0;
    endtask

    // Waits for the next rising edge after which valid is high, at most two
    // output periods, and stops an eighth of a period after that edge
    task automatic wait_valid();
        int n;
        n = 0;
        do begin
            @(posedge clk);
            #(T_CLK / 8.0);
            n = n + 1;
        end while (valid !== 1'b1 && n < 2 * RATIO);
        if (valid !== 1'b1) fail("no valid output within two output periods");
    endtask

    // The sequence ends on its own after a fixed number of periods; this only
    // stops a bench that hangs, without a failures line
    localparam int LAST_PERIOD = 40000;
    initial begin : watchdog
        #(T_CLK * LAST_PERIOD);
        $display("watchdog: the sequence did not end within %0d periods", LAST_PERIOD);
        $fatal(1, "bench did not reach its end");
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // Unknown until reset is first asserted, which is not checked
        model_rst_n = 1'b0;
        periods(3);
        assert_reset();
        periods(4);
        release_reset();
        model_rst_n = 1'b1;

        // Sine from the model: 128 outputs, the last 124 valid
        periods(SINE_N);

        // Constant 1, then constant 0, 8 outputs each
        source = SRC_ONE;
        periods(1024);
        source = SRC_ZERO;
        periods(1024);

        // Back to the sine, then reset again just after a valid output, while
        // valid is high
        source = SRC_MODEL;
        periods(1000);
        wait_valid();
        assert_reset();
        periods(5);
        release_reset();

        // Constant 1 straight after the release, then the sine again
        source = SRC_ONE;
        periods(1024);
        source = SRC_MODEL;
        periods(4096);

        // The bench must have judged what it set out to
        if (compared < 150)
            fail($sformatf("only %0d outputs compared", compared));
        if (saturated_hi < 10)
            fail($sformatf("only %0d outputs of a constant 1", saturated_hi));
        if (saturated_lo < 5)
            fail($sformatf("only %0d outputs of a constant 0", saturated_lo));
        if (sine_peak < (1 << 19))
            fail($sformatf("the sine peaks at %0d only", sine_peak));
        $display("compared %0d outputs, %0d of a constant 1, %0d of a constant 0, sine peak %0d",
                 compared, saturated_hi, saturated_lo, sine_peak);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
