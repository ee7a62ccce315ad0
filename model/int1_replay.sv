`timescale 1ns/1ps

module int1_replay;
    import model_pkg::*;

    localparam real HALF_PERIOD = 500.0;

    logic clk = 1'b1;
    logic rst = 1'b0;
    logic y = 1'b0;
    logic chop = 1'b0;
    real  u_v = 0.0;
    real  v1;
    bit   noise_on;

    int1 first (.clk, .rst, .y, .chop, .u_v, .noise_on, .v1);

    string parameter_path;
    string stimulus_path;
    string output_path;
    int    stimulus;
    int    out_file;
    string line;
    int    cycle;
    real   level;
    int    select;
    int    reset;
    int    crossed;
    int    previous_cycle;
    bit    written = 1'b0;

    // the transient that this is compared with has no device noise
    initial begin
        if (!$value$plusargs("arg1=%s", parameter_path) || !$value$plusargs("arg2=%s", stimulus_path)
                || !$value$plusargs("arg3=%s", output_path))
            $fatal(1, "usage: int1_replay PARAMS STIMULUS OUTPUT");
        load(parameter_path);
        noise_on = 1'b0;
        first.setup();
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "cannot open %s", stimulus_path);
        out_file = $fopen(output_path, "w");
        if (out_file == 0)
            $fatal(1, "cannot write %s", output_path);

        while (!$feof(stimulus)) begin
            line = "";
            void'($fgets(line, stimulus));
            if (line.len() == 0 || line.getc(0) == "#" || line.getc(0) == "\n")
                continue;
            if ($sscanf(line, "%d %f %d %d %d", cycle, level, select, reset, crossed) != 5)
                $fatal(1, "unreadable stimulus line: %s", line);
            if (select > 1 || select < 0 || reset > 1 || reset < 0 || crossed > 1 || crossed < 0)
                $fatal(1, "y, rst and chop must be 0 or 1: %s", line);

            // phi1, then phi2
            // The second integrator samples v1 at the end of the next phi1, after
            // a reset of that cycle has shorted the outputs, so each value is
            // written one phi1 late.
            rst = reset[0];
            y = select[0];
            chop = crossed[0];
            u_v = level;
            #1 clk = 1'b0;
            #3;
            if (written)
                $fdisplay(out_file, "%0d %.9e", previous_cycle, v1);
            #(HALF_PERIOD - 3) clk = 1'b1;
            #(HALF_PERIOD - 1);
            previous_cycle = cycle;
            written = 1'b1;
        end
        if (written)
            $fdisplay(out_file, "%0d %.9e", previous_cycle, v1);
        $fclose(stimulus);
        $fclose(out_file);
        $finish;
    end

endmodule
