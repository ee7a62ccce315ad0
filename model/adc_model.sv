`timescale 1ns/1ps

module adc_model;
    import model_pkg::*;

    localparam real HALF_PERIOD = 500.0;
    localparam int  WAKE_CYCLES = 20;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        st = 1'b0;
    logic        rst_n = 1'b0;
    logic        y = 1'b0;
    logic        rst, chop, dac_force, drdy;
    logic [19:0] dout;

    real u_v = 0.0;
    real v1, v2;
    logic dac_select;
    bit   noise_on;

    sequencer sequencer (.*);
    int1 first (.clk, .rst, .y(dac_select), .chop, .u_v, .noise_on, .v1);
    int2 second (.clk, .rst, .y(dac_select), .v1, .noise_on, .v2);

    assign dac_select = dac_force | y;

    // run settings
    string parameter_path;
    string output_path;
    int    out_file;
    int    words;
    int    half_cycles;
    real   input_dc;
    real   tone_amplitude;
    real   tone_bins;
    int    level_count;
    real   levels[$];
    real   comparator_offset_v;

    initial begin
        if (!$value$plusargs("arg1=%s", parameter_path) || !$value$plusargs("arg2=%s", output_path))
            $fatal(1, "usage: adc_model PARAMS OUTPUT");
        load(parameter_path);
        words = int'(get("words"));
        st = get("st") != 0.0;
        half_cycles = st ? 32 : 512;
        input_dc = get("input_dc");
        tone_amplitude = get("tone_amplitude");
        tone_bins = get("tone_bins");
        level_count = int'(get("levels"));
        for (int k = 0; k < level_count; k++)
            levels.push_back(get($sformatf("level_%0d", k)));
        comparator_offset_v = get("comparator_offset_v");
        noise_on = get("noise") != 0.0;
        first.setup();
        second.setup();
        out_file = $fopen(output_path, "w");
        if (out_file == 0)
            $fatal(1, "cannot write %s", output_path);
        $fdisplay(out_file, "# word dout result_a");

        #(3 * HALF_PERIOD);
        rst_n = 1'b1;
        #(2 * HALF_PERIOD);
        en = 1'b1;
    end

    // 1 MHz clock
    always #(HALF_PERIOD) clk = ~clk;

    // cycle count from the first conversion on
    int cycle = -WAKE_CYCLES - 1;
    int word_count = 0;

    always @(negedge clk)
        if (en)
            cycle <= cycle + 1;

    // input as the sampling capacitors hold it at the end of phi1
    function automatic real input_at(input int position);
        real level = input_dc;
        int  conversion = position < 0 ? 0 : position / (2 * half_cycles);
        if (level_count > 0)
            level = levels[conversion < level_count ? conversion : level_count - 1];
        if (tone_amplitude != 0.0)
            level += tone_amplitude * $sin(2.0 * PI * tone_bins * position / (real'(words) * 2 * half_cycles));
        return level;
    endfunction

    always @(negedge clk) begin
        #1;
        u_v = chop ? -input_at(cycle) : input_at(cycle);
    end

    // comparator, deciding on v2 in phi1
    always @(negedge clk) begin
        #3;
        y = v2 > comparator_offset_v;
    end

    // words
    always @(negedge clk) begin
        #4;
        if (drdy) begin
            $fdisplay(out_file, "%0d %0d %0d", word_count, $signed(dout), $signed(sequencer.result_a));
            word_count++;
            if (word_count == words) begin
                $fclose(out_file);
                $finish;
            end
        end
    end

endmodule
