// bench_clock: the benches' 16 MHz clock
`timescale 1ns / 1ps

// low from 0, first rising edge at 20.5 ns (the transistor benches' 1 ns edge from 20 ns), 62.5 ns
module bench_clock #(
    parameter real TCLK = 62.5
) (
    output logic clk
);
    initial begin
        clk = 1'b0;
        #20.5;
        forever begin
            clk = 1'b1;
            #(TCLK / 2);
            clk = 1'b0;
            #(TCLK / 2);
        end
    end
endmodule
