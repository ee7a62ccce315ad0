`timescale 1ns/1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        en = 1'b1;
    logic        st = 1'b1;
    logic        rst_n = 1'b1;
    logic        y = 1'b0;
    logic        rst, chop, dac_force, drdy;
    logic [19:0] dout;

    sequencer dut (.*);

    `include "checks.svh"

    int unknown_total = 0;

    task automatic finish;
        $display("unknown_outputs = %0d", unknown_total);
        report();
    endtask

    always #500 clk = ~clk;

    int unsigned seed = 7;

    always @(negedge clk) begin
        #100 y = $urandom(seed) % 2;
    end

    // unknown outputs, sampled every 50 ns
    // Icarus 13 reports $isunknown of a concatenation as 1 even when every bit
    // is known, so the outputs are gathered into one vector first.
    logic [23:0] outputs;

    assign outputs = {rst, chop, dac_force, dout, drdy};

    bit monitor = 1'b0;
    int samples = 0;
    int unknown = 0;
    int drdy_edges = 0;

    always #50 begin
        if (monitor) begin
            samples++;
            if ($isunknown(outputs)) begin
                if (unknown < 5)
                    $display("unknown output at %0t ns: rst %b chop %b force %b drdy %b dout %h",
                             $time, rst, chop, dac_force, drdy, dout);
                unknown++;
            end
        end
    end

    always @(posedge drdy)
        drdy_edges++;

    // force must stay high while the sequencer is cleared, since the comparator relies on it
    int cleared = 0;
    int force_low = 0;

    always #50 begin
        if (monitor && !(en && rst_n)) begin
            cleared++;
            if (dac_force !== 1'b1)
                force_low++;
        end
    end

    task automatic watch(input time length, input string what);
        samples = 0;
        unknown = 0;
        monitor = 1'b1;
        #(length);
        monitor = 1'b0;
        unknown_total += unknown;
        check(samples > 0 && unknown == 0,
              $sformatf("%s: %0d of %0d samples unknown", what, unknown, samples));
    endtask

    initial begin
        $timeformat(-9, 0, "", 0);

        // power-up state is unknown until the reset
        #2025;
        check($isunknown(outputs), "outputs unknown before any reset");

        rst_n = 1'b0;
        #1;
        watch(3000, "rst_n asserted");
        rst_n = 1'b1;
        watch(220_000, "after rst_n released");
        check(drdy_edges >= 2, $sformatf("%0d words after rst_n released", drdy_edges));

        // EN low with the clock running, then a long conversion
        en = 1'b0;
        watch(10_000, "EN low");
        check(cleared > 0 && force_low == 0,
              $sformatf("force low in %0d of %0d samples with rst_n or EN low", force_low, cleared));
        en = 1'b1;
        st = 1'b0;
        drdy_edges = 0;
        watch(1_050_000, "after EN raised");
        check(drdy_edges == 1, $sformatf("%0d words after EN raised", drdy_edges));

        finish();
    end

endmodule
