// clock_phases alone, with the delays of the routed macro annotated
`timescale 1ns / 1ps

module phases_tb;

    logic clk, en, done;
    logic trk, trk_b, smp, smp_b, hld, hld_b, rel_main, rel_dummy;
    string sdf;

    stimulus stimulus (.clk(clk), .en(en), .done(done));
    clock_phases dut (.*);
    phase_checks checks (.*);

    initial begin
        if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
        else $display("note: no SDF, the kit models' delays are zero");
        wait (done === 1'b1);
        $display("tracks = %0d", checks.tracks);
        $display("holds = %0d", checks.holds);
        $display("failures = %0d", checks.failures);
        $finish;
    end

endmodule
