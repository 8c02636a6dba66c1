// Self-checking testbench of the test-mode key receiver against a queue model of the key protocol.
`timescale 1ns / 1ps

module tb_baotrip_testctl;

    localparam logic [15:0] KEY = 16'hB36D;
    localparam int RANDOM_STEPS = 600;

    logic tclk = 1'b0;
    logic test = 1'b0;
    logic rst_n = 1'b1;
    logic test_mode;

    baotrip_testctl dut (
        .tclk(tclk),
        .test(test),
        .rst_n(rst_n),
        .test_mode(test_mode)
    );

    // KNOWN MISSES
    // A case that fails is kept and its name is added here, so it stays printed as a miss.
    string known_misses[$];

    // REFERENCE MODEL
    // Bits received since the last reset, oldest first, at most the last 16.
    bit received[$];

    function automatic void model_reset();
        received.delete();
    endfunction

    function automatic void model_edge(bit value);
        received.push_back(value);
        if (received.size() > 16) void'(received.pop_front());
    endfunction

    function automatic bit model_mode();
        if (received.size() < 16) return 1'b0;
        for (int i = 0; i < 16; i++)
            if (received[i] != KEY[15 - i]) return 1'b0;
        return 1'b1;
    endfunction

    // CASE BOOKKEEPING
    string case_name;
    int case_errors;
    int failures = 0;

    function automatic bit known_miss(string name);
        foreach (known_misses[i])
            if (known_misses[i] == name) return 1'b1;
        return 1'b0;
    endfunction

    function automatic void mismatch(string where, logic seen, logic wanted);
        case_errors++;
        if (case_errors <= 3)
            $display("  %s: test_mode %b, expected %b, %s, at %0t ns", case_name, seen, wanted, where, $time);
    endfunction

    task automatic check(string where);
        if (test_mode !== model_mode()) mismatch(where, test_mode, model_mode());
    endtask

    task automatic expect_mode(logic wanted, string where);
        if (test_mode !== wanted) mismatch(where, test_mode, wanted);
    endtask

    // STIMULUS
    // TEST moves 30 ns before the rising TCLK edge and is held 70 ns after it.
    task automatic send_bit(bit value);
        #20 test = value;
        #20 check("before the edge");
        #10 tclk = 1'b1;
        model_edge(value);
        #20 check("after the edge");
        #30 tclk = 1'b0;
    endtask

    task automatic send_bits(logic [15:0] bits, int count);
        for (int i = count - 1; i >= 0; i--) send_bit(bits[i]);
    endtask

    task automatic send_key();
        send_bits(KEY, 16);
    endtask

    // Reset is asserted and released with TCLK low and away from its edges.
    task automatic reset_pulse();
        #20 rst_n = 1'b0;
        model_reset();
        #1 check("during reset");
        #19 rst_n = 1'b1;
        #20 check("after reset");
    endtask

    task automatic begin_case(string name);
        case_name = name;
        case_errors = 0;
        reset_pulse();
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            $display("%s PASS", case_name);
        end else begin
            failures++;
            if (known_miss(case_name)) $display("%s FAIL known miss", case_name);
            else $display("%s FAIL", case_name);
        end
    endtask

    // WATCHDOG
    initial begin
        #5ms;
        $fatal(1, "watchdog: the bench did not finish in 5 ms of simulated time");
    end

    // CASES
    initial begin : cases_run
        int seed;
        int draw;
        int edges;
        int mode_edges;
        int flipped;

        #100;

        begin_case("full_key");
        send_key();
        expect_mode(1'b1, "after the key");
        end_case();

        for (int length = 1; length <= 15; length++) begin
            begin_case($sformatf("partial_key_%02d", length));
            send_bits(KEY >> (16 - length), length);
            expect_mode(1'b0, "after a partial key");
            end_case();
        end

        // Only the last 15 bits of the key, straight after reset.
        begin_case("testctl_short_key");
        send_bits(KEY, 15);
        expect_mode(1'b0, "after the last 15 bits of the key");
        end_case();

        for (int position = 15; position >= 0; position--) begin
            begin_case($sformatf("wrong_bit_%02d", position));
            send_bits(KEY ^ (16'h1 << position), 16);
            expect_mode(1'b0, "after a key with one wrong bit");
            end_case();
        end

        begin_case("reset_mid_key");
        send_bits(KEY >> 8, 8);
        reset_pulse();
        send_bits(KEY, 8);
        expect_mode(1'b0, "after the second half of the key");
        send_key();
        expect_mode(1'b1, "after a whole key");
        end_case();

        begin_case("key_then_reset");
        send_key();
        expect_mode(1'b1, "after the key");
        #20 rst_n = 1'b0;
        model_reset();
        #1 expect_mode(1'b0, "1 ns after reset with no TCLK edge");
        #19 rst_n = 1'b1;
        #20 expect_mode(1'b0, "after reset is released");
        send_bits(KEY, 15);
        expect_mode(1'b0, "after 15 bits following the reset");
        end_case();

        // Reset lands while TCLK is still high from the edge that completed the key.
        begin_case("reset_while_clock_high");
        send_bits(KEY >> 1, 15);
        #20 test = KEY[0];
        #30 tclk = 1'b1;
        model_edge(KEY[0]);
        #20 expect_mode(1'b1, "after the key");
        rst_n = 1'b0;
        model_reset();
        #1 expect_mode(1'b0, "1 ns after reset with TCLK high");
        #9 tclk = 1'b0;
        #20 rst_n = 1'b1;
        #20 check("after reset is released");
        send_key();
        expect_mode(1'b1, "after a whole key");
        end_case();

        for (int value = 0; value <= 1; value++) begin
            begin_case($sformatf("key_then_edge_%0d", value));
            send_key();
            send_bit(value[0]);
            check("after one more edge");
            end_case();
        end

        begin_case("key_twice");
        send_key();
        expect_mode(1'b1, "after the first key");
        send_key();
        expect_mode(1'b1, "after the second key");
        end_case();

        // Random bits with keys, broken keys and resets mixed in, compared edge by edge.
        begin_case("random_stream");
        seed = 20240611;
        edges = 0;
        mode_edges = 0;
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            draw = $unsigned($random(seed)) % 100;
            if (draw < 3) begin
                reset_pulse();
            end else if (draw < 8) begin
                send_key();
                edges += 16;
            end else if (draw < 12) begin
                flipped = $unsigned($random(seed)) % 16;
                send_bits(KEY ^ (16'h1 << flipped), 16);
                edges += 16;
            end else begin
                send_bit($random(seed) & 1);
                edges++;
            end
            if (model_mode()) mode_edges++;
        end
        // The stream must reach test mode at least once to mean anything.
        if (mode_edges == 0) begin
            case_errors++;
            $display("  random_stream: test mode was never reached");
        end
        $display("  random_stream: %0d edges, test mode on after %0d steps", edges, mode_edges);
        end_case();

        // SUMMARY
        if (known_misses.size() == 0) begin
            $display("known misses: none");
        end else begin
            $display("known misses:");
            foreach (known_misses[i]) $display("  %s", known_misses[i]);
        end
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
