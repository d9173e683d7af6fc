// SAR wrapper for ngspice d_cosim

`timescale 1ns/1ps

module bunting_sar_cosim (
    input  logic [2:0]  din,
    output logic [23:0] dout
);

    logic [4:0] code, code_a, code_b;
    logic       half, rep_en, pol, ramp_rst, step, swap, chop, cmp_clk, done;

    bunting_sar sar (
        .clk(din[2]), .rst_n(din[1]), .cmp(din[0]),
        .code(code), .half(half), .rep_en(rep_en), .pol(pol),
        .ramp_rst(ramp_rst), .step(step), .swap(swap), .chop(chop),
        .cmp_clk(cmp_clk), .done(done),
        .code_a(code_a), .code_b(code_b)
    );

    // ngspice lists vector bits most significant first
    assign dout = {done, cmp_clk, ramp_rst, step, pol, rep_en, half, swap, chop,
                   code, code_a, code_b};

endmodule
