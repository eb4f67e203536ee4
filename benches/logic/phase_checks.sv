// Checks on the outputs of clock_phases, counted in failures. The gap limits are the
// delay chains' annotated delays, given by the runner from the SDF. A gap is timed from the
// fall of the phase that ends (trk, hld), where that phase's chain starts.
`timescale 1ns / 1ps

module phase_checks #(
    parameter realtime SETTLE = 10.0,  // ns from a clk or en edge to the phases
    parameter realtime START = 20.0    // ns of power-up before the outputs are checked
) (
    input logic clk,
    input logic en,
    input logic trk,
    input logic trk_b,
    input logic smp,
    input logic smp_b,
    input logic hld,
    input logic hld_b,
    input logic rel_main,
    input logic rel_dummy
);

    int failures = 0;
    int tracks = 0;
    int holds = 0;
    real trk_chain_ns = -1.0;
    real hld_chain_ns = -1.0;
    realtime last_trk_fall = -1.0, last_hld_fall = -1.0, last_clk_rise = -1.0;
    realtime last_en_rise = -1.0, last_en_fall = -1.0;
    bit hold_since_release = 0;
    bit track_since_release = 0;

    initial begin
        if (!$value$plusargs("trk_chain_ns=%f", trk_chain_ns) ||
            !$value$plusargs("hld_chain_ns=%f", hld_chain_ns)) begin
            $display("error: +trk_chain_ns and +hld_chain_ns must be given");
            $finish(1);
        end
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s", $realtime, what);
    endtask

    wire [9:0] outputs = {trk, trk_b, smp, smp_b, hld, hld_b, rel_main, rel_dummy, clk, en};

    // no unknown once powered up
    always @(outputs) if ($realtime > START && $isunknown(outputs)) fail($sformatf("unknown output %b", outputs));

    // never both phases, never a release against its own phase
    always @(trk, hld) if (trk === 1'b1 && hld === 1'b1) fail("trk and hld high together");
    always @(trk, rel_main) if (trk === 1'b1 && rel_main === 1'b1) fail("rel_main high while trk is high");
    always @(hld, rel_dummy) if (hld === 1'b1 && rel_dummy === 1'b1) fail("rel_dummy high while hld is high");

    always @(posedge clk) last_clk_rise = $realtime;
    always @(negedge trk) last_trk_fall = $realtime;
    always @(negedge hld) last_hld_fall = $realtime;

    always @(posedge en) begin
        last_en_rise = $realtime;
        hold_since_release = 0;
        track_since_release = 0;
    end

    // gaps at least the delay chains, and a release starts with a track at a rising clk edge
    always @(posedge hld) begin
        holds++;
        if (!track_since_release)
            fail("the first phase after a release is a hold");
        else if ($realtime - last_trk_fall < trk_chain_ns)
            fail($sformatf("gap trk to hld %.3f ns, under the track chain's %.3f ns",
                           $realtime - last_trk_fall, trk_chain_ns));
        hold_since_release = 1;
    end

    always @(posedge trk) begin
        tracks++;
        if (hold_since_release) begin
            if ($realtime - last_hld_fall < hld_chain_ns)
                fail($sformatf("gap hld to trk %.3f ns, under the hold chain's %.3f ns",
                               $realtime - last_hld_fall, hld_chain_ns));
        end else begin
            if (last_clk_rise < last_en_rise || $realtime - last_clk_rise > SETTLE)
                fail($sformatf("first track %.3f ns after a rising clk edge that follows the release",
                               $realtime - last_clk_rise));
        end
        track_since_release = 1;
    end

    // each clk edge while running gives its phase
    int tracks_at_edge, holds_at_edge;
    always @(posedge clk) begin
        tracks_at_edge = tracks;
        if (en === 1'b1 && last_en_rise < $realtime - SETTLE) begin
            #(SETTLE);
            if (en === 1'b1 && tracks == tracks_at_edge) fail("no track after a rising clk edge");
        end
    end
    always @(negedge clk) begin
        holds_at_edge = holds;
        if (en === 1'b1 && track_since_release && trk === 1'b1) begin
            #(SETTLE);
            if (en === 1'b1 && holds == holds_at_edge) fail("no hold after a falling clk edge");
        end
    end

    // en low clears both phases, then releases both wells, and nothing moves until en rises
    always @(negedge en) begin
        last_en_fall = $realtime;
        #(SETTLE);
        if (en === 1'b0) begin
            if (trk !== 1'b0 || hld !== 1'b0) fail("en low did not clear the phases");
            if (rel_main !== 1'b1 || rel_dummy !== 1'b1) fail("en low did not release both wells");
        end
    end
    always @(trk, hld, rel_main, rel_dummy, smp, smp_b, trk_b, hld_b) begin
        if ($realtime > START && en === 1'b0 && last_en_fall >= 0 && $realtime - last_en_fall > SETTLE)
            fail("an output moved while disabled");
    end

endmodule
