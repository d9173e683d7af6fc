// Replica and comparator model for the SAR bench

`timescale 1ns/1ps

module sar_loop #(
    parameter int WINDOW_NS = 2000
) (
    input  logic [4:0] code,
    input  logic       half,
    input  logic       rep_en,
    input  logic       pol,
    input  logic       ramp_rst,
    input  logic       step,
    input  logic       cmp_clk,
    input  int         target_a,
    input  int         target_b,
    output logic       cmp
);

    // Currents and targets are in twentieths of one DAC step, so that every
    // decision of the model is exact and a target on a step is reached.
    longint ramp = 0;
    longint rate = 0;
    time    last = 0;
    bit     unknown_rate = 1'b0;

    initial cmp = 1'b0;

    // Integrate the replica current onto the ramp while the window is open
    always @(code, half, rep_en, ramp_rst, step) begin
        ramp += rate * ($time - last);
        last = $time;
        if (ramp_rst !== 1'b0)
            ramp = 0;
        unknown_rate = (^{code, half, rep_en, ramp_rst, step}) === 1'bx;
        if (!unknown_rate && step && !ramp_rst && rep_en)
            rate = 20 * code + 10 * half;
        else
            rate = 0;
    end

    // Strobe: the ramp reached the reference when its replica current reached
    // the target's. The output latch reads high on a reached ramp in polarity A
    // and low in polarity B.
    always @(posedge cmp_clk) begin
        ramp += rate * ($time - last);
        last = $time;
        if (unknown_rate || (^pol) === 1'bx)
            cmp <= #10 1'bx;
        else
            cmp <= #10 (ramp >= longint'(WINDOW_NS) * (pol ? target_b : target_a)) ^ pol;
    end

endmodule
