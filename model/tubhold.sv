// Real-number model of tubhold. The phases come from the clock_phases netlist, so en and the
// gap behave as in the circuit. While trk is high vout follows vin through the track time
// constant. The pedestal is built from the charge equations of the reference paper (Tanno et
// al., "Low-Voltage, Low-Distortion and Rail-to-Rail CMOS Sample and Hold Circuit",
// section 2, equations 1 to 5), with the split fraction, boost ratios, copy loss, p-well
// junctions and feedthrough measured on the extracted core by model/fit.py.
//
// The defaults are the fit at tt (doc/model.rst). The model bench sets each corner's own fit.

`timescale 1ns / 1ps

module tubhold #(
    // hold node
    parameter real c_hold = 1.1252e-12,     // F, C_H with vout's wiring and load
    parameter real tau = 1.40874,           // ns, track time constant
    parameter real i_leak = -3.62469e-11,   // A, hold-node leakage at vout = 0, out of vout
    parameter real g_leak = 5.11153e-11,    // S, leakage growth with vout
    parameter real c_vin = 3.03121e-15,     // F, vin to vout coupling in hold
    // switches
    parameter real c_channel = 1.77452e-14, // F, W1 L1 Cox of the main switch (the dummy has half)
    parameter real v_th = 0.518653,         // V, threshold with the body at the source
    parameter real f = 0.762589,            // share of the main channel charge that lands on vout
    parameter real c_ov_main = 4.84948e-15, // F, main gate to vout, overlap and wiring
    parameter real c_ov_dummy = 2.40468e-15, // F, dummy gate to vout, both overlaps and wiring
    // generators and copy
    parameter real beta1 = 0.973852,        // g_main = beta1 (vdd + vin) while tracking
    parameter real beta2 = 0.988624,        // g_dummy = beta2 (vdd + vcopy) in hold
    parameter real copy_offset = -0.00298461, // V, vcopy less vin after the sample, at vin = 0
    parameter real copy_slope = -0.000894552, // vcopy less vin, per volt of vin
    parameter real epsilon = 0.0211438,     // share of vcopy lost to the dummy generator
    parameter real copy_loss = 0.00566574,  // V, constant part of that loss
    // p-wells and constant feedthrough
    parameter real c_well_main = 1.30352e-14, // F, main p-well junction to vout at zero bias
    parameter real c_well_linear = -6.35384e-15, // F, linear part of the main p-well step
    parameter real c_well_dummy = 8.25956e-15, // F, dummy p-well junction to vout at zero bias
    parameter real v_release = 0.000805457, // V, step of the main p-well release at vin = 0
    parameter real grading = 0.295,         // junction grading coefficient, the kit's mjs
    parameter real potential = 0.72468,     // V, junction potential, the kit's pbs
    // time steps of the model
    parameter real t_track = 0.05,          // ns, step while tracking
    parameter real t_hold = 1.0             // ns, step of the leakage in hold
) (
    input  real  vin,
    input  logic clk,
    input  logic en,
    input  real  vdd,
    output real  vout
);

    logic trk, trk_b, smp, smp_b, hld, hld_b, rel_main, rel_dummy;

    clock_phases phases (
        .clk(clk), .en(en), .trk(trk), .trk_b(trk_b), .smp(smp), .smp_b(smp_b),
        .hld(hld), .hld_b(hld_b), .rel_main(rel_main), .rel_dummy(rel_dummy)
    );

    // charge per farad of zero-bias junction as its reverse bias goes from low to high
    function automatic real junction(input real low, input real high);
        junction = potential / (1.0 - grading)
                   * ($pow(1.0 + high / potential, 1.0 - grading) - $pow(1.0 + low / potential, 1.0 - grading));
    endfunction

    real v_sampled, v_copy, g_main, g_dummy, q_main, q_dummy, dummy_step, vin_last;
    logic sampled, released, dummy_on;

    initial begin
        vout = 0.0;
        v_copy = 0.0;
        vin_last = 0.0;
        sampled = 0;
        released = 0;
        dummy_on = 0;
    end

    // track
    always @(posedge trk) begin
        while (trk === 1'b1) begin
            vout = vout + (vin - vout) * (1.0 - $exp(-t_track / tau));
            vin_last = vin;
            #(t_track);
        end
    end

    // hold: leakage, and vin coupling through the open switch
    always @(negedge trk) begin
        while (trk === 1'b0) begin
            #(t_hold);
            if (trk === 1'b0)
                vout = vout - (i_leak + g_leak * vout) * t_hold * 1e-9 / c_hold;
        end
    end

    always @(vin) begin
        if (trk !== 1'b1)
            vout = vout + c_vin / c_hold * (vin - vin_last);
        vin_last = vin;
    end

    // The events of one edge are taken in the circuit's order, whatever order the
    // zero-delay cells raise them in.
    always @(trk or hld or rel_main) begin
        if (trk === 1'b1) begin
            sampled = 0;
            released = 0;
        end

        // sampling instant, equations 1 and 4 with the split fraction f
        if (trk === 1'b0 && !sampled) begin
            sampled = 1;
            v_sampled = vout;
            g_main = beta1 * (vdd + vin);
            q_main = f * c_channel * (g_main - v_sampled - v_th) + c_ov_main * (v_sampled + v_th);
            vout = vout - q_main / c_hold;
            v_copy = vin + copy_offset + copy_slope * vin;
        end

        // main p-well from vin to vss
        if (rel_main === 1'b1 && sampled && !released) begin
            released = 1;
            vout = vout - (c_well_main * junction(vout - v_sampled, vout) + c_well_linear * v_sampled) / c_hold
                   + v_release;
        end

        // dummy on, equations 2 and 5: vcopy shares with the bottom plate, then the dummy's
        // channel, its overlaps and its p-well (vss to vcopy) draw on vout
        if (hld === 1'b1 && released && !dummy_on) begin
            dummy_on = 1;
            v_copy = (1.0 - epsilon) * v_copy - copy_loss;
            g_dummy = beta2 * (vdd + v_copy);
            q_dummy = 0.5 * c_channel * (g_dummy - vout - v_th) + c_ov_dummy * g_dummy
                      + c_well_dummy * junction(vout - v_copy, vout);
            dummy_step = q_dummy / c_hold;
            vout = vout + dummy_step;
        end

        // dummy off gives its charge back
        if (hld !== 1'b1 && dummy_on) begin
            dummy_on = 0;
            vout = vout - dummy_step;
        end
    end

endmodule
