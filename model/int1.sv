`timescale 1ns/1ps

module int1 (
    input  logic clk,
    input  logic rst,
    input  logic y,
    input  logic chop,
    input  real  u_v,
    input  bit   noise_on,
    output real  v1
);
    import model_pkg::*;

    real a1;
    real offset_v;
    real injection_straight_v;
    real injection_crossed_v;
    real sample_noise_v;
    real tau_s;
    real slew_vps;
    real phase2_s;
    real residue_v;

    ota_curve      curve;
    noise_source   white;
    flicker_source flicker;

    task automatic setup();
        a1 = get("a1");
        offset_v = get("ota1_offset_v");
        injection_straight_v = get("injection_straight_v");
        injection_crossed_v = get("injection_crossed_v");
        sample_noise_v = $sqrt(get("ktc1_noise_v") ** 2 + get("ota1_noise_v") ** 2);
        tau_s = get("ota1_tau_s");
        slew_vps = get("ota1_slew_vps");
        phase2_s = get("phase2_s");
        residue_v = get("int1_reset_residue_v");
        curve = new("ota1");
        white = new(seed_value(), 1);
        flicker = new(seed_value(), 2, get("ota1_flicker_v2"));
        v1 = 0.0;
    endtask

    // slewing, then first-order settling, over phi2
    function automatic real settle(input real start, input real final_level);
        real step = final_level - start;
        real magnitude = step < 0.0 ? -step : step;
        real linear_part = slew_vps * tau_s;
        real slewing_s;
        if (magnitude <= linear_part)
            return final_level - step * $exp(-phase2_s / tau_s);
        slewing_s = magnitude / slew_vps - tau_s;
        if (slewing_s >= phase2_s)
            return start + (step > 0.0 ? 1.0 : -1.0) * slew_vps * phase2_s;
        return final_level - (step > 0.0 ? 1.0 : -1.0) * linear_part * $exp(-(phase2_s - slewing_s) / tau_s);
    endfunction

    // reset in phi1
    always @(negedge clk) begin
        #2;
        if (rst)
            v1 = residue_v;
    end

    // integrate in phi2
    // u_v has passed the input switches, so the injection of the switches that CHOP selects
    // adds to it, while the ota offset sits behind them in both halves
    always @(posedge clk) begin
        real u;
        real dac;
        #2;
        u = u_v + offset_v + (chop ? injection_crossed_v : injection_straight_v);
        if (noise_on)
            u += sample_noise_v * white.gaussian() + flicker.next();
        dac = y ? VREF : -VREF;
        v1 = curve.clip(settle(v1, curve.balance(v1, a1 * (u - dac), a1)));
    end

endmodule
