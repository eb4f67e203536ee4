// Held samples of the model for a sine around 0.9 V, clk at 5 MHz as in benches/thd.sp.
// plusargs: +vdd, +frequency (Hz), +amplitude (V peak to peak), +samples, +warmup (periods).

`timescale 1ns / 1ps

module sine_tb;
    localparam real PERIOD = 200.0;
    localparam real STEP = 0.05;
    localparam real FINE = 0.01;
    localparam real PI = 3.14159265358979;

    real vin, vdd, vout, frequency, amplitude, now;
    real fallen = -1e9;
    logic clk, en;
    integer samples, warmup, index;

    tubhold dut (.vin(vin), .clk(clk), .en(en), .vdd(vdd), .vout(vout));

    // input, at the model's track step, and finer from each falling clk edge until 5 ns after it,
    // where the switch opens
    initial begin
        vin = 0.9;
        forever begin
            if (clk === 1'b0 && $realtime - fallen < 5.0) #(FINE);
            else #(STEP);
            now = $realtime;
            vin = 0.9 + amplitude / 2 * $sin(2 * PI * frequency * now * 1e-9);
        end
    end

    always @(negedge clk) fallen = $realtime;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("frequency=%f", frequency)
                || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("samples=%d", samples)
                || !$value$plusargs("warmup=%d", warmup))
            $fatal(1, "give +vdd, +frequency, +amplitude, +samples and +warmup");
        clk = 0;
        en = 0;
        #5.1 en = 1;
        #5.0;
        for (index = 0; index < warmup + samples; index = index + 1) begin
            clk = 1;
            #90 clk = 0;
            #8 if (index >= warmup) $display("held %0d %.9f %.9f", index - warmup, $realtime, vout);
            #102;
        end
        $finish;
    end
endmodule
