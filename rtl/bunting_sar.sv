// bunting-biquad calibration SAR

`timescale 1ns/1ps

module bunting_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       half,
    output logic       rep_en,
    output logic       pol,
    output logic       ramp_rst,
    output logic       step,
    output logic       swap,
    output logic       chop,
    output logic       cmp_clk,
    output logic       done,
    output logic [4:0] code_a,
    output logic [4:0] code_b
);

    typedef enum logic [1:0] {SETTLE, TRIAL, MEAN, FINISHED} state_t;

    localparam logic [4:0] MID_SCALE = 5'b10000;

    state_t     state;
    logic [1:0] phase;
    logic [2:0] bit_index;
    logic       reached;
    logic [4:0] decided;
    logic [5:0] code_sum;

    // A trial is reached when the ramp crossed the reference: above it in
    // polarity A, below it in polarity B.
    assign reached  = cmp ^ pol;
    assign decided  = reached ? (code & ~(5'b1 << bit_index)) : code;
    assign code_sum = {1'b0, code_a} + {1'b0, code_b};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLE;
            phase     <= 2'd0;
            bit_index <= 3'd4;
            code      <= MID_SCALE;
            half      <= 1'b1;
            rep_en    <= 1'b0;
            pol       <= 1'b0;
            ramp_rst  <= 1'b1;
            step      <= 1'b0;
            swap      <= 1'b0;
            chop      <= 1'b0;
            done      <= 1'b0;
            code_a    <= 5'd0;
            code_b    <= 5'd0;
        end else begin
            case (state)
                // bias settle, replica and ladder on
                SETTLE: begin
                    rep_en <= 1'b1;
                    if (phase == 2'd1) begin
                        state     <= TRIAL;
                        phase     <= 2'd0;
                        bit_index <= 3'd4;
                        code      <= MID_SCALE;
                        half      <= 1'b0;
                        ramp_rst  <= 1'b1;
                        chop      <= 1'b1;
                        swap      <= 1'b1;
                    end else begin
                        phase <= phase + 2'd1;
                    end
                end

                // four cycles a trial: reset, integrate, integrate, strobe
                // The replica waits in the second half's chop state, so that
                // its offset current turns over at the window's start as it
                // does at mid-window, and the two halves cancel it.
                TRIAL: begin
                    case (phase)
                        2'd0: begin
                            ramp_rst <= 1'b0;
                            step     <= 1'b1;
                            chop     <= 1'b0;
                            swap     <= pol;
                            phase    <= 2'd1;
                        end

                        // The replica's input is chopped at mid-window, so its
                        // own offset integrates for one period in each sign.
                        2'd1: begin
                            chop  <= 1'b1;
                            swap  <= ~pol;
                            phase <= 2'd2;
                        end
                        2'd2: begin
                            step  <= 1'b0;
                            phase <= 2'd3;
                        end
                        default: begin
                            phase    <= 2'd0;
                            ramp_rst <= 1'b1;
                            if (bit_index != 3'd0) begin
                                code      <= decided | (5'b1 << (bit_index - 3'd1));
                                bit_index <= bit_index - 3'd1;
                            end else if (!pol) begin
                                code_a    <= decided;
                                code      <= MID_SCALE;
                                bit_index <= 3'd4;
                                pol       <= 1'b1;
                                swap      <= 1'b0;
                            end else begin
                                code_b   <= decided;
                                ramp_rst <= 1'b0;
                                state    <= MEAN;
                            end
                        end
                    endcase
                end

                // exact mean of the two searches, then power down
                MEAN: begin
                    code   <= 5'((code_sum + 6'd1) >> 1);
                    half   <= ~code_sum[0];
                    rep_en <= 1'b0;
                    pol    <= 1'b0;
                    swap   <= 1'b0;
                    chop   <= 1'b0;
                    state  <= FINISHED;
                end

                default: begin
                    done <= 1'b1;
                end
            endcase
        end
    end

    // Strobe half a cycle after the window closes, so that the replica's
    // turn-off tail lands on the ramp as its turn-on tail was missing, and
    // the decision is ready for the next rising edge. The strobe ends with
    // phase 3 on that edge, a full period before the next window, so that
    // the comparator's precharge kick on RAMP and REF settles through the
    // reset and sample switches; the output latch holds the decision.
    logic strobe;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= (state == TRIAL) && (phase == 2'd3);
    end

    assign cmp_clk = strobe && (state == TRIAL) && (phase == 2'd3);

endmodule
