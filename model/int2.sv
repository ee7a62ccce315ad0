`timescale 1ns/1ps

module int2 (
    input  logic clk,
    input  logic rst,
    input  logic y,
    input  real  v1,
    input  bit   noise_on,
    output real  v2
);
    import model_pkg::*;

    real c2;
    real d2;
    real sample_noise_v;
    real residue_v;

    ota_curve    curve;
    noise_source white;

    task automatic setup();
        c2 = get("c2");
        d2 = get("d2");
        sample_noise_v = get("ktc2_noise_v");
        residue_v = get("int2_reset_residue_v");
        curve = new("ota2");
        white = new(seed_value(), 3);
        v2 = 0.0;
    endtask

    always @(negedge clk) begin
        #2;
        if (rst)
            v2 = residue_v;
    end

    // v1 is read before int1 moves in the same phi2, as the delayed loop needs
    always @(posedge clk) begin
        real sample;
        real dac;
        #1;
        sample = v1;
        if (noise_on)
            sample += sample_noise_v * white.gaussian();
        dac = y ? VREF : -VREF;
        v2 = curve.clip(curve.balance(v2, c2 * sample - d2 * dac, c2 + d2));
    end

endmodule
