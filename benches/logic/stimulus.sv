// clk at 5 MHz (high 90 ns, rising at 10 ns + n 200 ns) and the enable sequence of the logic
// bench: releases in mid-hold and mid-track, disables in mid-track, mid-hold and in either
// gap, and a stopped clock
`timescale 1ns / 1ps

module stimulus (
    output logic clk,
    output logic en,
    output logic done
);

    bit running = 1;

    initial begin
        clk = 1'b0;
        #10;
        forever begin
            if (running) clk = 1'b1;
            #90 clk = 1'b0;
            #110;
        end
    end

    // edges: rising at 10 + 200 n, falling at 100 + 200 n
    initial begin
        done = 1'b0;
        en = 1'b0;
        #150  en = 1'b1;     // mid-hold
        #700  en = 1'b0;     // 850, mid-track
        #200  en = 1'b1;     // 1050, mid-track
        #700  en = 1'b0;     // 1750, mid-hold
        #260  en = 1'b1;     // 2010, just after a rising edge
        #491  en = 1'b0;     // 2501, in the gap after a falling edge
        #149  en = 1'b1;     // 2650
        #361  en = 1'b0;     // 3011, in the gap after a rising edge
        #139  en = 1'b1;     // 3150
        #500;                // 3650, clk held low for four periods
        running = 0;
        #800  running = 1;   // 4450
        #800  en = 1'b0;     // 5250
        #500  done = 1'b1;
    end

endmodule
