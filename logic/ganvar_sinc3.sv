// =============================================================================
// ganvar_sinc3.sv   Sinc3 decimator by 128 for the Ganvar bitstream
// =============================================================================

`timescale 1ns / 1ps

module ganvar_sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               dout,
    output logic signed [21:0] data,
    output logic               valid
);

    // Integrator and comb registers wrap modulo 2^23, which holds the full
    // gain of 128^3 = 2^21 on a +/-1 input with one bit to spare. Only the
    // final result is saturated to 22 bits.
    localparam int WIDTH    = 23;
    localparam int RATIO    = 128;
    // The bit register and the three integrators delay the 382-sample
    // window by four samples, so the third output after reset still holds
    // the reset state and the fourth is the first valid one.
    localparam int FILL     = 4;

    localparam logic signed [WIDTH-1:0] OUT_MAX = (1 <<< 21) - 1;
    localparam logic signed [WIDTH-1:0] OUT_MIN = -(1 <<< 21);

    logic                    bit_q;
    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic [$clog2(RATIO)-1:0] phase;
    logic [1:0]              filled;

    // Bitstream register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bit_q <= 1'b0;
        else        bit_q <= dout;
    end

    assign sample = bit_q ? WIDTH'(1) : -WIDTH'(1);

    // Integrators at the modulator rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // Decimation counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= '0;
        else        phase <= phase + 1'b1;
    end

    // Combs at the output rate
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1  - delay2;
    assign comb3 = comb2  - delay3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
            filled <= '0;
        end else begin
            valid <= 1'b0;
            if (phase == 7'(RATIO - 1)) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;

                // Saturate, never wrap
                if (comb3 > OUT_MAX)      data <= OUT_MAX[21:0];
                else if (comb3 < OUT_MIN) data <= OUT_MIN[21:0];
                else                      data <= comb3[21:0];

                // The first FILL - 1 outputs hold samples from before reset
                if (filled == 2'(FILL - 1)) valid <= 1'b1;
                else                        filled <= filled + 1'b1;
            end
        end
    end

endmodule
