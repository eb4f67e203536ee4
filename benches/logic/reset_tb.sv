// Reset test: en held low with clk running, then with clk stopped low and high, then
// released. Every output of the model's clock_phases and the model's vout are sampled each
// 0.5 ns from 20 ns on, and every unknown sample (X or Z, or vout not a number) is counted.
`timescale 1ns / 1ps

module reset_tb;

    logic clk, en;
    real vin = 0.9, vout;
    int unknowns = 0;
    int samples = 0;
    string sdf;

    tubhold model (.vin(vin), .clk(clk), .en(en), .vdd(1.8), .vout(vout));

    initial begin
        if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, model.phases);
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

    wire [7:0] outputs = {model.trk, model.trk_b, model.smp, model.smp_b, model.hld, model.hld_b,
                          model.rel_main, model.rel_dummy};

    initial begin
        #20;
        forever begin
            samples++;
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if ($isunknown(outputs[bit_index])) begin
                    unknowns++;
                    if (unknowns <= 20) $display("unknown %0t ns: output bit %0d of %b", $realtime, bit_index, outputs);
                end
            if (vout != vout) begin
                unknowns++;
                if (unknowns <= 20) $display("unknown %0t ns: vout is not a number", $realtime);
            end
            #0.5;
        end
    end

endmodule
