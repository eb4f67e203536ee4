// Real-number model of tubhold. The phases come from the clock_phases netlist, so en and the
// gap behave as in the circuit. While the main pair conducts vout follows vin through the
// track time constant. When trk falls g_main moves to the level where its fall starts, then
// falls, and the pair opens where g_main crosses vin + V_TH, so the sampling instant moves with
// vin as in the circuit. The pair's middle node moves with its own charge and the main p-well
// until hld ties it to vcopy, and each move reaches vout through the extracted mid-to-vout
// capacitance. The pedestal is built from the charge equations of the reference paper (Tanno
// et al., "Low-Voltage, Low-Distortion and Rail-to-Rail CMOS Sample and Hold Circuit", section
// 2, equations 1 to 5), with the split fraction, boost ratios, gate drift, copy loss, p-well
// junctions and feedthrough measured by model/fit.py on block runs of the extracted core.
//
// The defaults are the fit at tt (doc/model.rst). The model bench sets each corner's own fit.

`timescale 1ns / 1ps

module tubhold #(
    // hold node
    parameter real c_hold = 1.11766e-12,    // F, C_H with vout's wiring and load
    parameter real tau = 1.3878,            // ns, track time constant
    parameter real i_leak = -3.41861e-11,   // A, hold-node leakage at vout = 0, out of vout
    parameter real g_leak = 5.85032e-11,    // S, leakage growth with vout
    parameter real c_vin = 9.24463e-17,     // F, vin to vout coupling in hold
    // switches
    parameter real c_channel = 9.98978e-15, // F, drawn W L Cox of the inner device
    parameter real c_dummy = 4.99489e-15,   // F, drawn W L Cox of the dummy
    parameter real v_th = 0.705197,         // V, threshold with the body at the source
    parameter real f = 1.15374,             // share of the inner channel charge that lands on vout,
                                            // near 1 as vout also takes some of the outer's
    parameter real c_ov_main = 2.74407e-15, // F, main gate to vout, overlap and wiring
    parameter real c_ov_dummy = 3.83197e-15, // F, dummy gate to vout, both overlaps and wiring
    parameter real q_hold_edges = -3.19949e-15, // C, hld and hld_b edges onto vout
    // generators and copy
    parameter real beta1 = 0.974713,        // g_main = beta1 (vdd + vin) while tracking
    parameter real beta2 = 0.985239,        // g_dummy = beta2 (vdd + vcopy) in hold
    parameter real copy_offset = -0.00432162, // V, vcopy less vin after the sample, at vin = 0
    parameter real copy_slope = -0.00200174, // vcopy less vin, per volt of vin
    parameter real epsilon = 0.0207621,     // share of vcopy lost to the dummy generator
    parameter real copy_loss = 0.00463898,  // V, constant part of that loss
    // g_main's fall
    parameter real t_fall = 1.62569,        // ns, from trk's fall to the start of g_main's ramp
    parameter real slew = 11.2827,          // V/ns, g_main's slope at a crossing level of 0 V
    parameter real slew_gain = 0.664152,    // 1/ns, growth of that slope per volt of crossing level
    // g_main's move from its track level to where its fall starts:
    // drift_offset + drift_slope vin - drift_step / (1 + exp(-(vin - drift_centre) / drift_width))
    parameter real drift_offset = 0.142927, // V
    parameter real drift_slope = 0.0268765,  // V per volt of vin
    parameter real drift_step = 0.288179,   // V, lost above drift_centre, where the gate drive stays on
    parameter real drift_centre = 1.2681,   // V
    parameter real drift_width = 0.369765,  // V
    parameter real f_drift = -0.0656649,    // share of the drift's channel charge that lands on vout
    // p-wells and constant feedthrough
    parameter real c_well_main = 4.44103e-15, // F, main p-well junction to vout at zero bias
    parameter real c_well_dummy = 2.67376e-15, // F, dummy p-well junction to vout at zero bias
    parameter real v_release = 0.000506326, // V, step of the main p-well release at vin = 0
    parameter real v_rel_dummy = -0.000157338, // V, step left by rel_dummy's fall before the sample
    // middle node of the pair, untied until hld ties it to vcopy
    parameter real c_mid_vout = 2.0274e-15, // F, mid to vout, extracted
    parameter real mid_offset = -0.010983,  // V, mid's step from the opening to rel_main, at vin = 0
    parameter real mid_slope = -0.0144012,  // that step's change per volt of vin
    parameter real mid_release = 0.00200086, // V, mid's step at the main p-well release, at vin = 0
    parameter real mid_well = 0.0162898,    // mid's p-well junction at zero bias, per farad on mid
    parameter real mid_share = 0.0726342,   // share of mid's distance from vcopy that vcopy takes at the tie
    parameter real grading = 0.8,           // junction grading, the kit's gate-edge mjswgs
    parameter real potential = 0.95578,     // V, junction potential, the kit's pbswgs
    // time steps of the model
    parameter real t_track = 0.05,          // ns, step while tracking
    parameter real t_edge = 0.002,          // ns, step while g_main falls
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

    real v_sampled, v_copy, v_mid, mid_before, g_main, g_track, g_start, rate, g_dummy, q_main, q_dummy, dummy_step, vin_last;
    real started, last, previous, overdrive, fraction;
    integer count;
    logic sampled, released, dummy_on;

    initial begin
        vout = 0.0;
        v_copy = 0.0;
        v_mid = 0.0;
        vin_last = 0.0;
        sampled = 0;
        released = 0;
        dummy_on = 0;
    end

    // Track, then g_main's fall. The switch conducts until g_main crosses vin + v_th; the
    // sample is vout at that crossing, taken between the last two steps.
    always begin
        wait (trk === 1'b1);
        sampled = 0;
        released = 0;
        while (trk === 1'b1) begin
            last = $realtime;
            fork : track_step
                begin #(t_track); disable track_step; end
                begin @(negedge trk); disable track_step; end
            join
            vout = vout + (vin - vout) * (1.0 - $exp(-($realtime - last) / tau));
            vin_last = vin;
        end

        started = $realtime;
        g_track = beta1 * (vdd + vin);
        g_start = g_track + drift_offset + drift_slope * vin
                  - drift_step / (1.0 + $exp(-(vin - drift_centre) / drift_width));
        g_main = g_start;
        count = 0;
        while (!sampled && trk !== 1'b1 && count < 100000) begin
            #(t_edge);
            count = count + 1;
            overdrive = g_main - vin - v_th;
            if ($realtime - started > t_fall) begin
                rate = slew + slew_gain * (vin + v_th);
                g_main = g_main - rate * t_edge;
            end
            previous = vout;
            vout = vout + (vin - vout) * (1.0 - $exp(-t_edge / tau));
            vin_last = vin;
            if (g_main - vin - v_th <= 0.0) begin
                // back to the crossing inside this step
                fraction = overdrive / (overdrive - (g_main - vin - v_th));
                vout = previous + (vout - previous) * fraction;
                open_switch();
            end
        end
    end

    // sampling instant, equations 1 and 4 with the split fraction f, and rel_dummy's step;
    // mid takes the rest of the pair's charge and passes its share on to vout
    task automatic open_switch;
        v_sampled = vout;
        q_main = f * c_channel * (g_track - v_sampled - v_th) + f_drift * c_channel * (g_start - g_track)
                 + c_ov_main * (v_sampled + v_th);
        v_mid = v_sampled + mid_offset + mid_slope * v_sampled;
        vout = vout - q_main / c_hold + v_rel_dummy + c_mid_vout * (v_mid - v_sampled) / c_hold;
        v_copy = vin + copy_offset + copy_slope * vin;
        sampled = 1;
    endtask

    // hold: leakage, and vin coupling through the open switch
    always @(posedge sampled) begin
        while (sampled && trk !== 1'b1) begin
            #(t_hold);
            if (sampled && trk !== 1'b1)
                vout = vout - (i_leak + g_leak * vout) * t_hold * 1e-9 / c_hold;
        end
    end

    always @(vin) begin
        if (sampled && trk !== 1'b1)
            vout = vout + c_vin / c_hold * (vin - vin_last);
        vin_last = vin;
    end

    // The well release and the dummy wait for the sample, whatever order the zero-delay
    // cells raise them in.
    always @(hld or rel_main or sampled) begin
        // main p-well from vin to vss
        if (rel_main === 1'b1 && sampled && !released) begin
            released = 1;
            vout = vout - c_well_main * junction(vout - v_sampled, vout) / c_hold + v_release;
            mid_before = v_mid;
            v_mid = v_mid - mid_well * junction(v_mid - v_sampled, v_mid) + mid_release;
            vout = vout + c_mid_vout * (v_mid - mid_before) / c_hold;
        end

        // dummy on, equations 2 and 5: vcopy shares with the bottom plate, then the dummy's
        // channel, its overlaps, its p-well (vss to vcopy) and the hld edges draw on vout
        if (hld === 1'b1 && released && !dummy_on) begin
            dummy_on = 1;
            v_copy = (1.0 - epsilon) * v_copy - copy_loss + mid_share * (v_mid - v_copy);
            g_dummy = beta2 * (vdd + v_copy);
            q_dummy = c_dummy * (g_dummy - vout - v_th) + c_ov_dummy * g_dummy
                      + c_well_dummy * junction(vout - v_copy, vout) + q_hold_edges;
            dummy_step = q_dummy / c_hold;
            vout = vout + dummy_step;

            // The middle-node switch closes with the dummy, and restoring mid to vcopy
            // moves vout back through c_mid_vout.
            vout = vout + c_mid_vout * (v_copy - v_mid) / c_hold;
            v_mid = v_copy;
        end

        // dummy off gives its charge back
        if (hld !== 1'b1 && dummy_on) begin
            dummy_on = 0;
            vout = vout - dummy_step;
        end
    end

endmodule
