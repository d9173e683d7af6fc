// Self-checking bench of the calibration SAR

`timescale 1ns/1ps

module sar_tb #(
    parameter int WATCHDOG_US = 50000
);

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic [4:0] code, code_a, code_b;
    logic       half, rep_en, pol, ramp_rst, step, swap, chop, cmp_clk, done;

    // Targets in twentieths of one DAC step
    int target_a = 0;
    int target_b = 0;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    bit watching = 1'b0;

    bunting_sar dut (.*);
    sar_loop loop (.*);

    always #500 clk = ~clk;

    function automatic string outputs();
        return $sformatf({"code %b half %b rep_en %b pol %b ramp_rst %b step %b swap %b chop %b ",
                          "cmp_clk %b done %b code_a %b code_b %b"},
                         code, half, rep_en, pol, ramp_rst, step, swap, chop,
                         cmp_clk, done, code_a, code_b);
    endfunction

    function automatic string steps(input int target);
        return $sformatf("%.2f", target / 20.0);
    endfunction

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Icarus misreads $isunknown on a concatenation, so reduce it instead
    task automatic check_known(input string when);
        checks++;
        if ((^{code, half, rep_en, pol, ramp_rst, step, swap, chop, cmp_clk, done,
               code_a, code_b}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN at %0t %s: %s", $realtime, when, outputs());
        end
    endtask

    task automatic expect_reset(input string when);
        check_known(when);
        check({code, half, rep_en, pol, ramp_rst, step, swap, chop, cmp_clk, done, code_a, code_b}
              === {5'b10000, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 5'd0, 5'd0},
              {"outputs not at their reset values ", when, ": ", outputs()});
    endtask

    // Check every output after every clock edge from the first reset on
    always @(clk) begin
        if (watching)
            #1 check_known(clk ? "after a rising edge" : "after a falling edge");
    end

    // Each trial runs at the code itself, half a step below its nominal value
    // (code + 1/2), so a search ends on the code whose nominal value is nearest
    // its target. A ramp that exactly meets the reference counts as reached,
    // so a target on a whole step goes to the code below.
    function automatic int nearest(input int target);
        int found;
        if (target <= 0)
            return 0;
        found = (target + 19) / 20 - 1;
        return found > 31 ? 31 : found;
    endfunction

    task automatic apply_reset(input string when);
        rst_n = 1'b0;
        #1 expect_reset(when);
    endtask

    task automatic release_reset();
        @(posedge clk);
        #250 rst_n = 1'b1;
        #1 expect_reset("just after release");
    endtask

    // Count cycles from the release to DONE, then check the search results,
    // the mean and the power-down
    task automatic finish_calibration(input int a, input int b);
        int cycles = 0;
        int want_a = nearest(a);
        int want_b = nearest(b);
        string name = $sformatf("targets %s and %s", steps(a), steps(b));
        logic [16:0] held;

        while (done !== 1'b1 && cycles < 80) begin
            @(posedge clk);
            #2 cycles++;
        end
        check(done === 1'b1, {name, ": DONE not asserted within 80 cycles"});
        check(cycles <= 64, $sformatf("%s: DONE after %0d cycles, more than 64", name, cycles));

        check(code_a === 5'(want_a),
              $sformatf("%s: polarity A search gave %0d, not %0d", name, code_a, want_a));
        check(code_b === 5'(want_b),
              $sformatf("%s: polarity B search gave %0d, not %0d", name, code_b, want_b));
        check({code, half} === 6'(want_a + want_b + 1),
              $sformatf("%s: code %0d half %0d, not the mean %.2f of nominal values %0d.5 and %0d.5",
                        name, code, half, (want_a + want_b + 1) / 2.0, want_a, want_b));
        check({rep_en, pol, ramp_rst, step, swap, chop, cmp_clk} === 7'b0,
              {name, ": replica, ladder and comparator not powered down after DONE: ", outputs()});
        $display("%s: codes %0d and %0d, code %0d, half %0d, %0d cycles",
                 name, code_a, code_b, code, half, cycles);

        // Hold the result after DONE
        held = {code, half, code_a, code_b, done};
        repeat (4) @(posedge clk);
        #2 check({code, half, code_a, code_b, done} === held && rep_en === 1'b0,
                 {name, ": outputs moved after DONE: ", outputs()});
    endtask

    task automatic calibrate(input int a, input int b);
        target_a = a;
        target_b = b;
        #100 apply_reset("before a calibration");
        repeat (2) @(posedge clk);
        #1 expect_reset("held over two clock edges");
        release_reset();
        finish_calibration(a, b);
    endtask

    // Start a calibration, reset it some cycles in, then let it run again
    // against new targets
    task automatic interrupt(input int edges, input int delay, input string where,
                             input int a, input int b);
        $display("reset %s", where);
        target_a = 410;
        target_b = 188;
        #100 apply_reset("before an interrupted calibration");
        release_reset();
        repeat (edges) @(posedge clk);
        #(delay) apply_reset(where);
        target_a = a;
        target_b = b;
        repeat (3) @(posedge clk);
        #1 expect_reset({"held after a reset ", where});
        release_reset();
        finish_calibration(a, b);
    endtask

    // Stop a bench that no longer advances
    initial begin
        #(WATCHDOG_US * 1000.0);
        $display("sar_tb: watchdog expired at %0t, the bench stalled", $realtime);
        $fatal(1, "sar_tb watchdog");
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #100 apply_reset("at power-up");
        watching = 1'b1;
        repeat (2) @(posedge clk);
        #1 expect_reset("held over two clock edges at power-up");

        $display("targets swept across a step, equal in both polarities");
        for (int target = 260; target <= 280; target++)
            calibrate(target, target);
        for (int target = 20; target <= 40; target++)
            calibrate(target, target);
        for (int target = 600; target <= 620; target++)
            calibrate(target, target);

        $display("polarity A swept across a step, polarity B fixed");
        for (int target = 260; target <= 280; target++)
            calibrate(target, 406);

        $display("polarity B swept across a step, polarity A fixed");
        for (int target = 260; target <= 280; target++)
            calibrate(154, target);

        // Comparator offset moves the two targets apart by 3.1 steps, so the
        // sum of the two codes is odd and even in turn
        $display("targets split by an offset");
        for (int target = 260; target <= 280; target++)
            calibrate(target + 31, target - 31);

        $display("targets beyond the rails");
        calibrate(-8, 650);
        calibrate(650, -8);
        calibrate(0, 621);
        calibrate(621, 1);

        interrupt(9, 300, "mid-window in a polarity A trial", 127, 496);
        interrupt(21, 700, "while the comparator is strobed", 496, 127);
        interrupt(32, 300, "mid-window in a polarity B trial", 333, 333);
        interrupt(43, 300, "after the mean, before DONE", 260, 300);
        interrupt(50, 300, "after DONE", 35, 610);

        // A pulse that spans no clock edge must reset the outputs by itself
        $display("reset pulse between two clock edges, mid-window");
        target_a = 410;
        target_b = 188;
        #100 apply_reset("before a short reset pulse");
        release_reset();
        repeat (13) @(posedge clk);
        #200 apply_reset("by a pulse between two clock edges");
        target_a = 275;
        target_b = 262;
        #199 rst_n = 1'b1;
        #1 expect_reset("just after the short pulse");
        finish_calibration(275, 262);

        $display("sar_tb: %0d checks, %0d failures, %0d unknowns", checks, failures, unknowns);
        $finish;
    end

endmodule
