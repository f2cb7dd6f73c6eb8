// Sequencer co-simulation top

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic clean,
    input  logic rst,
    output logic window,
    output logic done
);

    // reset into the RTL
    // Pass rst on 1 ps after the start, because ngspice sets the inputs at
    // time 0 without an event, and an rst that is high from the start would
    // never reach the asynchronous reset. The delay turns that level into an edge.
    logic started = 1'b0;
    wire  rst_core;

    initial begin
        #0.001 started = 1'b1;
    end

    assign rst_core = rst & started;

    sequencer core (
        .clean(clean),
        .rst(rst_core),
        .window(window),
        .done(done)
    );

endmodule
