`timescale 1ns/1ps

package model_pkg;

    localparam real VREF = 0.6;
    localparam real PI = 3.14159265358979;

    // parameter file
    real values[string];

    function automatic void load(input string path);
        int    fd;
        int    found;
        string line;
        string name;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open parameter file %s", path);
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            if (line.len() == 0 || line.getc(0) == "#" || line.getc(0) == "\n")
                continue;
            found = $sscanf(line, "%s = %f", name, value);
            if (found != 2)
                $fatal(1, "unreadable line in %s: %s", path, line);
            values[name] = value;
        end
        $fclose(fd);
    endfunction

    function automatic real get(input string name);
        if (!values.exists(name))
            $fatal(1, "parameter %s is missing", name);
        return values[name];
    endfunction

    // seeded generators
    // xorshift64* streams, so that every noise term repeats for a given seed
    // on any simulator and build
    class noise_source;
        longint unsigned state;

        function new(input longint unsigned seed, input longint unsigned stream);
            state = seed * 64'h9E3779B97F4A7C15 + stream * 64'hD1B54A32D192ED03 + 64'h2545F4914F6CDD1D;
            if (state == 0)
                state = 64'h1;
            repeat (8) void'(next());
        endfunction

        function longint unsigned next();
            state = state ^ (state >> 12);
            state = state ^ (state << 25);
            state = state ^ (state >> 27);
            return state * 64'h2545F4914F6CDD1D;
        endfunction

        function real uniform();
            longint unsigned bits;
            bits = next() >> 11;
            return (real'(bits) + 0.5) / 9007199254740992.0;
        endfunction

        function real gaussian();
            return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
        endfunction
    endclass

    // flicker as a sum of first-order processes, one every half decade
    // from 0.1 Hz to 100 kHz at the 1 MHz clock
    class flicker_source;
        localparam int POLES = 13;
        noise_source white;
        real         pole[POLES];
        real         drive[POLES];
        real         state[POLES];

        // coefficient is the one-sided density times frequency, in V^2
        function new(input longint unsigned seed, input longint unsigned stream, input real coefficient);
            real corner;
            real spread;
            white = new(seed, stream);
            spread = $sqrt(coefficient * $ln(10.0) / 2.0);
            for (int k = 0; k < POLES; k++) begin
                corner = 0.1 * (10.0 ** (k / 2.0));
                pole[k] = $exp(-2.0 * PI * corner / 1.0e6);
                drive[k] = spread * $sqrt(1.0 - pole[k] * pole[k]);
                state[k] = spread * white.gaussian();
            end
        endfunction

        function real next();
            real total = 0.0;
            for (int k = 0; k < POLES; k++) begin
                state[k] = pole[k] * state[k] + drive[k] * white.gaussian();
                total += state[k];
            end
            return total;
        endfunction
    endclass

    // ota error voltage against output level
    // The table holds the differential input that holds each output level,
    // offset removed. It is read with linear interpolation, and beyond its ends
    // with the slope of the last step.
    class ota_curve;
        real level[$];
        real input_error[$];
        real swing;

        function new(input string prefix);
            int points;
            points = int'(get({prefix, "_points"}));
            if (points < 2)
                $fatal(1, "%s needs at least two table points", prefix);
            for (int k = 0; k < points; k++) begin
                level.push_back(get($sformatf("%s_level_%0d", prefix, k)));
                input_error.push_back(get($sformatf("%s_error_%0d", prefix, k)));
                if (k > 0 && level[k] <= level[k - 1])
                    $fatal(1, "%s levels must rise", prefix);
            end
            swing = get({prefix, "_swing"});
        endfunction

        function real error_at(input real output_level);
            int k;
            real fraction;
            int last = level.size() - 1;
            if (output_level <= level[0])
                k = 1;
            else if (output_level >= level[last])
                k = last;
            else begin
                k = 1;
                while (level[k] < output_level)
                    k++;
            end
            fraction = (output_level - level[k - 1]) / (level[k] - level[k - 1]);
            return input_error[k - 1] + fraction * (input_error[k] - input_error[k - 1]);
        endfunction

        // charge balance at the virtual ground, solved for the new output
        // The load is the sum of the capacitor ratios on the summing node.
        function real balance(input real previous, input real charge, input real load);
            real next = previous + charge;
            real target = previous + error_at(previous) + charge;
            repeat (6)
                next = target - (1.0 + load) * error_at(next);
            return next;
        endfunction

        function real clip(input real output_level);
            if (output_level > swing)
                return swing;
            if (output_level < -swing)
                return -swing;
            return output_level;
        endfunction
    endclass

    function automatic longint unsigned seed_value();
        return longint'(get("seed"));
    endfunction

endpackage
