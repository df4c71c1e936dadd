// Real-number model of sar_afe, the analog top of the converter.
//
// While SAMPLE is high the top plate follows the input through the tracking time constant,
// and when SAMPLE falls it keeps the held value plus the sampler's pedestal, then droops. The
// bottom plates move it by each group's own weight, which already carries the top-plate
// parasitics. On every rising CMPCLK the comparator takes V(TOP) - V(VTH), the residue, and
// decides whether it exceeds its offset plus a seeded normal draw for its noise, with VTH
// stepped by the trim. Every parameter is read from a file of "name value" lines given by
// +model=PATH; without one the model is ideal.
`timescale 1ns / 1ps

module sar_afe_model (
    input  real        VIN,      // source voltage ahead of the 10 kOhm input resistor
    input  real        VIN_SLOPE,  // its slope in V/s, which the bench knows
    input  logic       SAMPLE,
    input  logic       CMPCLK,
    input  logic [8:0] BP_N,
    input  logic [5:0] TRIM,
    output logic       DEC
);

    localparam int POINTS = 16;

    // parameters, ideal until a file is read
    real vref = 1.2;
    real weight [8];              // V(TOP) falls by weight[k] when group k goes to VREF
    real vth = -1.0;              // ladder output at TRIM = 32, VREF/2 unless the file gives it
    real offset = 0.0;            // comparator threshold above VTH, referred to TOP
    real trim_step = 0.8e-3;
    real noise_rms = 0.0;         // estimate from .noise
    int  seed = 1;

    // input-dependent tables, piecewise linear in the held input
    int  levels = 2;
    real level [POINTS];
    real pedestal [POINTS];       // step of TOP at the hold
    real droop_rate [POINTS];     // V/s, positive when TOP falls
    real tau [POINTS];            // tracking time constant, s

    // time of the last input value
    realtime vin_time = 0.0;

    real held = 0.0;              // V(TOP) just after the hold, pedestal included
    real held_droop = 0.0;
    realtime hold_time = 0.0;
    logic [7:0] hold_code = 8'd128;
    real top;
    real residue = 0.0;           // V(TOP) - V(VTH) at the latest decision

    typedef enum {PEDESTAL, DROOP, TAU} quantity_t;

    function automatic real entry(input quantity_t quantity, input int k);
        case (quantity)
            PEDESTAL: return pedestal[k];
            DROOP:    return droop_rate[k];
            default:  return tau[k];
        endcase
    endfunction

    function automatic real lookup(input real x, input quantity_t quantity);
        real share;
        if (x <= level[0])
            return entry(quantity, 0);
        for (int k = 1; k < levels; k++)
            if (x <= level[k]) begin
                share = (x - level[k-1]) / (level[k] - level[k-1]);
                return entry(quantity, k-1) + share * (entry(quantity, k) - entry(quantity, k-1));
            end
        return entry(quantity, levels - 1);
    endfunction

    function automatic real dac_shift(input logic [7:0] code, input logic [7:0] reference);
        real shift = 0.0;
        for (int k = 0; k < 8; k++)
            shift += weight[k] * (real'(code[k]) - real'(reference[k]));
        return shift;
    endfunction

    // V_held = VIN - tau(VIN) dVIN/dt: a first-order track lags a slow input by its time constant
    function automatic real tracked(input realtime now);
        real vin_then = VIN + VIN_SLOPE * (now - vin_time) * 1e-9;
        return vin_then - lookup(vin_then, TAU) * VIN_SLOPE;
    endfunction

    // V(TOP) = V_held + pedestal - droop t - sum of w_k (b_k - b_k at the hold)
    function automatic real top_plate(input realtime now);
        if (SAMPLE)
            return tracked(now);
        return held - held_droop * (now - hold_time) * 1e-9 - dac_shift(BP_N[8:1], hold_code);
    endfunction

    function automatic real ladder();
        return vth + (real'(TRIM) - 32.0) * trim_step;
    endfunction

    function automatic real threshold();
        return ladder() + offset;
    endfunction

    // parameter file
    initial begin
        string path, name;
        int file, count, index;
        real value;
        for (int k = 0; k < 8; k++)
            weight[k] = vref / 256.0 * (1 << k);
        level[0] = 0.0;
        level[1] = vref;
        for (int k = 0; k < POINTS; k++) begin
            pedestal[k] = 0.0;
            droop_rate[k] = 0.0;
            tau[k] = 0.0;
        end

        if ($value$plusargs("model=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("model: cannot open %s", path);
                $fatal(1);
            end
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %d %g\n", name, index, value);
                if (count != 3) begin
                    $display("model: unreadable line in %s", path);
                    $fatal(1);
                end
                // Icarus cannot take a case statement on a string here
                if (name == "vref") vref = value;
                else if (name == "weight") weight[index] = value;
                else if (name == "vth") vth = value;
                else if (name == "offset") offset = value;
                else if (name == "trim_step") trim_step = value;
                else if (name == "noise_rms") noise_rms = value;
                else if (name == "seed") seed = int'(value);
                else if (name == "levels") levels = int'(value);
                else if (name == "level") level[index] = value;
                else if (name == "pedestal") pedestal[index] = value;
                else if (name == "droop_rate") droop_rate[index] = value;
                else if (name == "tau") tau[index] = value;
                else begin
                    $display("model: unknown parameter %s in %s", name, path);
                    $fatal(1);
                end
            end
            $fclose(file);
        end
        if (vth < 0.0)
            vth = vref / 2;
        if (levels < 2 || levels > POINTS) begin
            $display("model: %0d levels, outside 2 to %0d", levels, POINTS);
            $fatal(1);
        end
    end

    always @(VIN or VIN_SLOPE) vin_time = $realtime;

    // hold
    always @(negedge SAMPLE) begin
        real sampled;
        sampled = tracked($realtime);
        held = sampled + lookup(sampled, PEDESTAL);
        held_droop = lookup(sampled, DROOP);
        hold_time = $realtime;
        hold_code = BP_N[8:1];
    end

    // decision, with a normal draw scaled to the noise estimate
    always @(posedge CMPCLK) begin
        real noise;
        noise = noise_rms * real'($dist_normal(seed, 0, 1_000_000)) / 1.0e6;
        top = top_plate($realtime);
        residue = top - ladder();
        DEC <= #5 (top > threshold() + noise);
    end

    initial DEC = 1'b0;

endmodule
