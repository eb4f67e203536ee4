// Reset test: en held low with clk running, then with clk stopped low and high, then
// released. Every output of clock_phases is sampled each 0.5 ns from 20 ns on, and every
// unknown sample (X or Z) of every output is counted.
`timescale 1ns / 1ps

module reset_tb;

    logic clk, en;
    logic trk, trk_b, smp, smp_b, hld, hld_b, rel_main, rel_dummy;
    int unknowns = 0;
    int samples = 0;
    string sdf;

    clock_phases dut (.*);

    initial begin
        if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
        else $display("note: no SDF, the kit models' delays are zero");
    end

    // clk runs for 1 us, stops low for 1 us, stops high for 0.5 us, then runs again
    initial begin
        en = 1'b0;
        clk = 1'b0;
        repeat (5) begin
            #10 clk = 1'b1;
            #90 clk = 1'b0;
            #100;
        end
        #1000 clk = 1'b1;
        #500 clk = 1'b0;
        #100 en = 1'b1;
        repeat (5) begin
            #10 clk = 1'b1;
            #90 clk = 1'b0;
            #100;
        end
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    wire [7:0] outputs = {trk, trk_b, smp, smp_b, hld, hld_b, rel_main, rel_dummy};

    initial begin
        #20;
        forever begin
            samples++;
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if ($isunknown(outputs[bit_index])) begin
                    unknowns++;
                    if (unknowns <= 20) $display("unknown %0t ns: output bit %0d of %b", $realtime, bit_index, outputs);
                end
            #0.5;
        end
    end

endmodule
