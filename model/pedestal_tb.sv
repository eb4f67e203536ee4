// Pedestal of the model at the nine DC levels of benches/pedestal.sp, with its stimulus:
// clk crosses 50% at 10.1 ns + 200 ns k rising and 100.1 ns + 200 ns k falling, vin moves
// 50 ns into each hold, and a held sample is vout 8 ns after the falling crossing.

`timescale 1ns / 1ps

module pedestal_tb;
    real vin, vdd, vout, supply;
    logic clk, en;
    integer level;
    real levels [0:9];

    tubhold dut (.vin(vin), .clk(clk), .en(en), .vdd(vdd), .vout(vout));

    initial begin
        levels[0] = 0.9;
        for (level = 1; level <= 9; level = level + 1)
            levels[level] = 0.1 + 0.2 * (level - 1);
        if (!$value$plusargs("vdd=%f", supply))
            $fatal(1, "the supply must be given as +vdd=VOLTS");
        vdd = supply;
        vin = levels[0];
        clk = 0;
        en = 0;
        #5.1 en = 1;
        #5.0;
        for (level = 0; level <= 9; level = level + 1) begin
            clk = 1;             // 10.1 ns
            #90 clk = 0;         // 100.1 ns
            #8 $display("held %0d %.9f %.9f", level, vin, vout);
            #42.4;               // vin moves 150.5 ns into the period
            if (level < 9) vin = levels[level + 1];
            #59.6;
        end
        $finish;
    end
endmodule
