// Chop and swap timing of the calibration SAR

`timescale 1ns/1ps

module sar_chop_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic [4:0] code, code_a, code_b;
    logic       half, rep_en, pol, ramp_rst, step, swap, chop, cmp_clk, done;

    real target_a, target_b;
    int  checks = 0;
    int  failures = 0;
    int  since_step = -1;
    int  chop_pulses = 0;
    int  cycles = 0;
    bit  checking = 1'b0;
    realtime last_edge = 0;

    bunting_sar dut (.*);

    always #500 clk = ~clk;

    // Comparator model: the ramp crosses the reference once the code exceeds
    // the polarity's target, and its output reads high above the reference.
    assign cmp = (code > (pol ? target_b : target_a)) ^ pol;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Outputs change only on clock edges or on reset
    always @(swap or chop) begin
        if (checking && rst_n)
            check($realtime == last_edge, "swap or chop moved between clock edges");
    end

    always @(posedge clk) begin
        last_edge = $realtime;
        #1;
        if (checking && rst_n) begin
            cycles++;
            // Icarus misreads $isunknown on a concatenation, so reduce it instead
            check((^{code, half, rep_en, pol, ramp_rst, step, swap, chop,
                     cmp_clk, done, code_a, code_b}) !== 1'bx, "unknown output");
            check(swap === (pol ^ chop), "swap differs from pol xor chop");

            // Chop is low for the first half of each window only, from the
            // first reset of the searches to the mean
            if (step && since_step < 0)
                since_step = 0;
            else if (since_step >= 0)
                since_step++;
            check(chop === (rep_en && cycles >= 2 && since_step != 0), "chop out of its phases");
            if (since_step == 1)
                chop_pulses++;
            if (since_step == 3) begin
                check(!step, "window longer than two periods");
                since_step = step ? 0 : -1;
            end
            if (done || !rep_en)
                check(!chop, "chop high outside the trials");
        end
    end

    task automatic release_reset();
        @(posedge clk);
        #250 rst_n = 1'b1;
        cycles = 0;
        since_step = -1;
        chop_pulses = 0;
    endtask

    task automatic expect_reset_values();
        check({code, half, rep_en, pol, ramp_rst, step, swap, chop, cmp_clk, done, code_a, code_b}
              === {5'b10000, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 5'd0, 5'd0},
              "outputs not at their reset values");
    endtask

    task automatic calibrate(input real a, input real b, input int want_a, input int want_b);
        target_a = a;
        target_b = b;
        release_reset();
        wait (done === 1'b1);
        #2;
        $display("calibration: %0d cycles, %0d chop pulses, codes %0d and %0d, code %0d, half %0d",
                 cycles, chop_pulses, code_a, code_b, code, half);
        check(cycles == 44, "calibration not 44 cycles");
        check(chop_pulses == 10, "not ten chop pulses");
        check(code_a == want_a && code_b == want_b, "wrong search results");
        check({code, half} == 6'(want_a + want_b + 1), "wrong mean");
        repeat (4) @(posedge clk);
        #1 check(!chop && !swap && done, "outputs moved after done");
    endtask

    // Stop a run whose outputs never reach a state that the sequence waits for
    initial begin
        #1ms;
        failures++;
        $display("FAIL at %0t ns: the sequence stalled", $time);
        $display("sar_chop_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #100 rst_n = 1'b0;
        #1 expect_reset_values();
        checking = 1'b1;

        $display("clean calibration");
        calibrate(13.6, 18.2, 13, 18);

        $display("reset in the middle of a trial, then calibration");
        #100 rst_n = 1'b0;
        target_a = 20.5;
        target_b = 9.4;
        release_reset();
        wait (pol === 1'b1 && step === 1'b1 && chop === 1'b0);
        #300 rst_n = 1'b0;
        #1 expect_reset_values();
        repeat (3) @(posedge clk);
        #1 expect_reset_values();
        calibrate(20.5, 9.4, 20, 9);

        $display("sar_chop_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
