// Window sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic clean,
    input  logic rst,
    output logic window,
    output logic done
);

    logic [3:0] count;
    logic       last;

    // last period, count 15 with the window open
    assign last = window & (count == 4'd15);

    // window flop
    // The window opens at the first clean edge after reset and closes on the
    // edge that ends the 16th period. The counter runs only while the window
    // is open, so a late release of the window flop moves the whole window by
    // one period and never changes its length.
    always_ff @(posedge clean or posedge rst) begin
        if (rst) begin
            window <= 1'b0;
        end else if (window) begin
            window <= ~last;
        end else begin
            window <= ~done;
        end
    end

    // period counter
    always_ff @(posedge clean or posedge rst) begin
        if (rst) begin
            count <= 4'd0;
        end else if (window) begin
            count <= count + 4'd1;
        end
    end

    // done flop, set at the closing edge and held until rst
    always_ff @(posedge clean or posedge rst) begin
        if (rst) begin
            done <= 1'b0;
        end else if (last) begin
            done <= 1'b1;
        end
    end

endmodule
