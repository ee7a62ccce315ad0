`timescale 1ns/1ps

module sequencer_tb;

    localparam real HALF_PERIOD = 500.0;
    localparam real VREF = 0.6;
    localparam int  WAKE_CYCLES = 20;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        st = 1'b1;
    logic        rst_n = 1'b0;
    logic        y = 1'b0;
    logic        rst, chop, dac_force, drdy;
    logic [19:0] dout;

    sequencer dut (.*);

    `include "checks.svh"

    // clock, stoppable in either state
    bit clock_on = 1'b0;

    always begin
        #(HALF_PERIOD);
        if (clock_on)
            clk = ~clk;
    end

    // behavioural model around the sequencer
    // The model runs without its noise terms, so that every word is exactly
    // repeatable, and y is only valid from early phi1 until shortly after the
    // rising edge, so a decision taken at any other time reads a corrupted bit.
    real  u_in = 0.0;
    real  u_v = 0.0;
    real  v1, v2;
    real  a1, c2, comparator_offset_v;
    bit   noise_on = 1'b0;
    bit   comparator = 1'b0;
    logic dac_select;

    assign dac_select = dac_force | comparator;

    int1 first (.clk, .rst, .y(dac_select), .chop, .u_v, .noise_on, .v1);
    int2 second (.clk, .rst, .y(dac_select), .v1, .noise_on, .v2);

    initial begin
        string parameter_path;
        if (!$value$plusargs("params=%s", parameter_path))
            $fatal(1, "no +params=FILE given");
        model_pkg::load(parameter_path);
        a1 = model_pkg::get("a1");
        c2 = model_pkg::get("c2");
        comparator_offset_v = model_pkg::get("comparator_offset_v");
        first.setup();
        second.setup();
    end

    always @(negedge clk) begin
        #1 u_v = VREF * (chop ? -u_in : u_in);
        #2 comparator = (v2 > comparator_offset_v);
        #97 y = comparator;
    end

    always @(posedge clk) begin
        #50 y = ~comparator;
    end

    // expected schedule
    // Cycle n counts falling edges from the first one after enable (n = 0).
    int  n = -1;
    int  conversion_start = WAKE_CYCLES;
    int  conversion_m = 32;
    real conversion_u = 0.0;
    int  schedule_errors = 0;
    int  words = 0;
    int  word_cycle = -1;
    int  result_a_seen = 0;
    int  result_b_seen = 0;
    bit  pending_word = 1'b0;
    int  expected_word = 0;
    int  result_a_value = 0;
    real word_u = 0.0;
    int  word_m = 0;
    real worst_error = 0.0;

    always @(negedge clk or negedge en or negedge rst_n) begin
        if (!en || !rst_n) begin
            n = -1;
            conversion_start = WAKE_CYCLES;
        end else begin
            n++;
            if (n == conversion_start + 2 * conversion_m && n > WAKE_CYCLES)
                conversion_start = n;
            if (n == conversion_start)
                conversion_m = st ? 32 : 512;
        end
    end

    // the stimulus sets the input of a conversion right after its first edge
    always @(negedge clk) begin
        #5;
        if (n == conversion_start)
            conversion_u = u_in;
    end

    always @(negedge clk) begin
        bit expected_rst, expected_chop, expected_drdy;
        int position;
        #2;
        if (n >= 0) begin
            position = n - conversion_start;
            if (n < WAKE_CYCLES) begin
                expected_rst = 1'b1;
                expected_chop = 1'b0;
                expected_drdy = 1'b0;
            end else begin
                expected_rst = (position % conversion_m) == 0;
                expected_chop = position >= conversion_m;
                expected_drdy = position == 0 && n > WAKE_CYCLES;
            end
            if (rst !== expected_rst || chop !== expected_chop || drdy !== expected_drdy) begin
                if (schedule_errors < 5)
                    $display("schedule at cycle %0d: rst %b chop %b drdy %b, expected %b %b %b",
                             n, rst, chop, drdy, expected_rst, expected_chop, expected_drdy);
                schedule_errors++;
            end
        end
    end

    // force follows rst, but from the rising edge of the same cycle
    always @(posedge clk) begin
        bit expected_force;
        #2;
        if (n >= 0) begin
            expected_force = n < WAKE_CYCLES || ((n - conversion_start) % conversion_m) == 0;
            if (dac_force !== expected_force) begin
                if (schedule_errors < 5)
                    $display("schedule at cycle %0d: force %b in phi2, expected %b", n, dac_force, expected_force);
                schedule_errors++;
            end
        end
    end

    // force may move only on a rising edge, or to its reset level while the sequencer is cleared
    // The initial values settle at time 0, which is not an edge of the logic.
    realtime last_rise = -1.0;
    int      force_edges = 0;

    always @(posedge clk)
        last_rise = $realtime;

    always @(dac_force) begin
        force_edges++;
        if ($realtime > 0 && !(dac_force === 1'b1 && !(en && rst_n)) && $realtime != last_rise) begin
            if (schedule_errors < 5)
                $display("force moved to %b at %0t ns, away from a rising edge", dac_force, $realtime);
            schedule_errors++;
        end
    end

    // half results, read just before the edge that ends each half
    // A half gives R = u M (M - 1) / 2 - v2[M] / (a1 c2), and both halves and
    // words are held to one quantization step of the word, 2 / (a1 c2) counts,
    // which leaves room for the model's finite gain.
    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real half_error(input int result, input real u, input int m);
        return result - u * m * (m - 1) / 2.0;
    endfunction

    always @(posedge clk) begin
        int  position;
        real error;
        #250;
        position = n - conversion_start;
        if (n >= WAKE_CYCLES && (position % conversion_m) == conversion_m - 1) begin
            if (position < conversion_m) begin
                error = half_error(dut.result, conversion_u, conversion_m);
                check(magnitude(error) <= 2.0 / (a1 * c2),
                      $sformatf("RA %0d is %.1f counts from the result equation (u %f, M %0d)",
                                dut.result, error, conversion_u, conversion_m));
                result_a_seen++;
                result_a_value = dut.result;
            end else begin
                error = half_error(dut.result, -conversion_u, conversion_m);
                check(magnitude(error) <= 2.0 / (a1 * c2),
                      $sformatf("RB %0d is %.1f counts from the result equation (u %f, M %0d)",
                                dut.result, error, -conversion_u, conversion_m));
                result_b_seen++;
                expected_word = result_a_value - dut.result;
                word_u = conversion_u;
                word_m = conversion_m;
                pending_word = 1'b1;
            end
        end
    end

    // words
    // The step is the resolution that a residue of |v2| < 1 in each half allows.
    always @(posedge drdy) begin
        real step;
        real error;
        #1;
        words++;
        word_cycle = n;
        check(pending_word, "word without a finished half B");
        pending_word = 1'b0;
        check($signed(dout) == expected_word,
              $sformatf("word %0d, expected %0d (u %f, M %0d)", $signed(dout), expected_word, word_u, word_m));
        step = 2.0 * VREF / (a1 * c2 * word_m * (word_m - 1.0));
        error = magnitude(VREF * $signed(dout) / (word_m * (word_m - 1.0)) - VREF * word_u) / step;
        if (error > worst_error)
            worst_error = error;
        check(error <= 1.0, $sformatf("word %0d is %f steps from u %f", $signed(dout), error, word_u));
    end

    task automatic wait_word(input real next_u);
        @(posedge drdy);
        u_in = next_u;
    endtask

    task automatic expect_first_word(input int m, input string what);
        @(posedge drdy);
        #2;
        check(word_cycle == WAKE_CYCLES + 2 * m,
              $sformatf("%s: first word at cycle %0d, expected %0d", what, word_cycle, WAKE_CYCLES + 2 * m));
    endtask

    task automatic check_schedule(input string what);
        check(schedule_errors == 0, $sformatf("%s: %0d schedule errors", what, schedule_errors));
        schedule_errors = 0;
    endtask

    initial begin
        $timeformat(-9, 0, "", 0);

        // self-test length, enable between edges
        u_in = 0.25;
        st = 1'b1;
        clock_on = 1'b1;
        #3300 rst_n = 1'b1;
        #1000 en = 1'b1;
        expect_first_word(32, "self-test after enable");
        u_in = -0.15;
        wait_word(0.0);
        wait_word(0.48);
        wait_word(-0.48);
        wait_word(0.013);
        wait_word(-0.4);
        st = 1'b0;
        wait_word(0.1);
        check_schedule("self-test inputs");

        // full length
        wait_word(-0.37);
        wait_word(0.0);
        wait_word(0.45);
        wait_word(-0.2);

        // st is sampled only at the start of a conversion
        #(700 * 2 * HALF_PERIOD) st = 1'b1;
        wait_word(0.2);
        #(40 * 2 * HALF_PERIOD) st = 1'b0;
        wait_word(0.3);
        wait_word(0.3);
        check_schedule("full length and st changes");

        // burst stopped in half A with the clock high
        #(300 * 2 * HALF_PERIOD + 700) clock_on = 1'b0;
        #1000 en = 1'b0;
        #5000 en = 1'b1;
        #3000 clock_on = 1'b1;
        expect_first_word(512, "restart after EN dropped in half A");
        check_schedule("restart in half A");

        // burst stopped in half B with the clock low
        st = 1'b1;
        wait_word(-0.31);
        #(45 * 2 * HALF_PERIOD + 200) clock_on = 1'b0;
        #300 en = 1'b0;
        #2000 u_in = 0.27;
        #2000 en = 1'b1;
        #700 clock_on = 1'b1;
        expect_first_word(32, "restart after EN dropped in half B");
        wait_word(0.27);
        check_schedule("restart in half B");

        // reset pin during a conversion
        #(50 * 2 * HALF_PERIOD + 100) rst_n = 1'b0;
        #2000 rst_n = 1'b1;
        expect_first_word(32, "restart after rst_n");
        wait_word(0.0);
        check_schedule("rst_n during a conversion");

        check(force_edges >= 3 * words, $sformatf("force moved %0d times in %0d words", force_edges, words));
        check(result_a_seen >= 18 && result_b_seen >= 18 && words >= 18,
              $sformatf("%0d RA, %0d RB, %0d words checked", result_a_seen, result_b_seen, words));
        $display("worst word error %.3f of a quantization step", worst_error);
        report();
    end

    initial begin
        #30ms;
        check(1'b0, "timeout");
        report();
    end

endmodule
