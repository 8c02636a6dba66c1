// Reset test of the test-mode key receiver from unknown registers and inputs.
`timescale 1ns / 1ps

module tb_baotrip_testctl_reset;

    localparam logic [15:0] KEY = 16'hB36D;

    // Every input and register starts unknown.
    logic tclk;
    logic test;
    logic rst_n;
    logic test_mode;

    baotrip_testctl dut (
        .tclk(tclk),
        .test(test),
        .rst_n(rst_n),
        .test_mode(test_mode)
    );

    int seed = 7301;
    int samples = 0;
    int unknown_outputs = 0;
    int failures = 0;
    string case_name;
    int case_errors;

    function automatic logic any_level();
        case ($unsigned($random(seed)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // SAMPLING
    // Every sample from the first reset on counts, and an X or Z also fails its case.
    task automatic sample(logic wanted);
        samples++;
        if ($isunknown(test_mode)) begin
            unknown_outputs++;
            case_errors++;
            if (case_errors <= 3) $display("  %s: test_mode %b at %0t ns", case_name, test_mode, $time);
        end else if (wanted !== 1'bx && test_mode !== wanted) begin
            case_errors++;
            if (case_errors <= 3)
                $display("  %s: test_mode %b, expected %b, at %0t ns", case_name, test_mode, wanted, $time);
        end
    endtask

    task automatic begin_case(string name);
        case_name = name;
        case_errors = 0;
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            $display("%s PASS", case_name);
        end else begin
            failures++;
            $display("%s FAIL", case_name);
        end
    endtask

    // Known inputs, TEST moved 30 ns ahead of the rising edge. An X wanted level checks only that
    // the output is known.
    task automatic send_bit(bit value, logic wanted_before, logic wanted_after);
        #20 test = value;
        #20 sample(wanted_before);
        #10 tclk = 1'b1;
        #20 sample(wanted_after);
        #30 tclk = 1'b0;
    endtask

    // Random levels, X and Z included, on TCLK and TEST while reset is held.
    task automatic scramble_inputs(int steps);
        for (int step = 0; step < steps; step++) begin
            #10 tclk = any_level();
            #5 sample(1'b0);
            #5 test = any_level();
            #5 sample(1'b0);
        end
    endtask

    initial begin
        #5ms;
        $fatal(1, "watchdog: the bench did not finish in 5 ms of simulated time");
    end

    initial begin
        bit value;

        // DURING RESET
        // Reset is asserted before any clock edge, so every register still holds its X.
        begin_case("during_reset");
        #10 tclk = 1'bx;
        test = 1'bz;
        if (!$isunknown(test_mode)) begin
            case_errors++;
            $display("  during_reset: test_mode is already %b before reset, so the start from X is not tested", test_mode);
        end
        #10 rst_n = 1'b0;
        #1 sample(1'b0);
        scramble_inputs(40);
        end_case();

        // AFTER RESET
        // Inputs are made known before release, so no edge from X can shift an X in.
        begin_case("after_reset");
        tclk = 1'b0;
        test = 1'b0;
        #20 sample(1'b0);
        rst_n = 1'b1;
        #20 sample(1'b0);
        for (int i = 14; i >= 0; i--) send_bit(KEY[i], 1'b0, 1'b0);
        for (int step = 0; step < 24; step++) begin
            value = $random(seed) & 1;
            send_bit(value, 1'bx, 1'bx);
        end
        end_case();

        begin_case("key_after_reset");
        for (int i = 15; i >= 1; i--) send_bit(KEY[i], 1'bx, 1'bx);
        send_bit(KEY[0], 1'bx, 1'b1);
        send_bit(!KEY[15], 1'b1, 1'b0);
        end_case();

        // RESET WITH THE MODE SET
        // The key is entered, then the inputs collapse to unknown levels as reset is asserted.
        begin_case("reset_with_mode_set");
        for (int i = 15; i >= 0; i--) send_bit(KEY[i], 1'bx, 1'bx);
        #20 sample(1'b1);
        rst_n = 1'b0;
        tclk = 1'bx;
        test = 1'bx;
        #1 sample(1'b0);
        scramble_inputs(20);
        tclk = 1'b0;
        test = 1'b0;
        #20 rst_n = 1'b1;
        #20 sample(1'b0);
        for (int step = 0; step < 16; step++) send_bit(1'b1, 1'b0, 1'b0);
        end_case();

        // SUMMARY
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
