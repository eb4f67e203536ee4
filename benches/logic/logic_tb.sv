// The behavioural model with its clock_phases netlist, the routed macro's delays annotated:
// phase checks on the model's own clock_phases, and every held sample against vin
`timescale 1ns / 1ps

module logic_tb;

    localparam real VDD = 1.8;
    localparam real TOLERANCE = 0.020;   // V, the function row's limit on a held sample
    localparam int LEVELS = 11;

    logic clk, en, done;
    real vin, vout;
    int samples = 0;
    int sample_failures = 0;
    string sdf;

    stimulus stimulus (.clk(clk), .en(en), .done(done));
    tubhold model (.vin(vin), .clk(clk), .en(en), .vdd(VDD), .vout(vout));
    phase_checks checks (
        .clk(clk), .en(en), .trk(model.trk), .trk_b(model.trk_b), .smp(model.smp),
        .smp_b(model.smp_b), .hld(model.hld), .hld_b(model.hld_b),
        .rel_main(model.rel_main), .rel_dummy(model.rel_dummy)
    );

    initial begin
        if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, model.phases);
        else $display("note: no SDF, the kit models' delays are zero");
    end

    // 11 levels over 0.1 to 1.7 V in scrambled order, one a period, changed in mid-hold
    initial begin
        int level = 0;
        vin = 0.9;
        #160;
        forever begin
            vin = 0.1 + 0.16 * ((level * 7) % LEVELS);
            level++;
            #200;
        end
    end

    // held sample 8 ns after each falling clk edge that ends a track
    always @(negedge clk) begin
        if (en === 1'b1 && model.trk === 1'b1) begin
            #8;
            if (en === 1'b1 && model.hld === 1'b1) begin
                samples++;
                if (!(vout >= vin - TOLERANCE && vout <= vin + TOLERANCE)) begin
                    sample_failures++;
                    $display("FAIL %0t ns: held sample %.4f V against vin %.4f V", $realtime, vout, vin);
                end
            end
        end
    end

    initial begin
        wait (done === 1'b1);
        if (samples < 10) begin
            sample_failures++;
            $display("FAIL: only %0d held samples were taken", samples);
        end
        $display("tracks = %0d", checks.tracks);
        $display("holds = %0d", checks.holds);
        $display("held_samples = %0d", samples);
        $display("failures = %0d", checks.failures + sample_failures);
        $finish;
    end

endmodule
