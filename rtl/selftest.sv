`timescale 1ns / 1ps

module selftest (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic [1:0]  test,
    input  logic        dout,
    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic [10:0] count
);

`include "selftest_window.svh"

    localparam int LENGTH = 1024;

    // every register takes the falling edge, where DOUT has settled
    logic        start_seen;
    logic [9:0]  left;
    logic [1:0]  mode;
    logic [10:0] total;

    // window of the mode latched at start
    function automatic logic inside_window(input logic [1:0] m, input logic [10:0] n);
        case (m)
            2'b01:   return n >= OFFSET_LO && n <= OFFSET_HI;
            2'b10:   return n >= GAIN_LO && n <= GAIN_HI;
            default: return 1'b0;
        endcase
    endfunction

    assign total = count + {10'd0, dout};

    // a count begins on a rising edge of start, which is ignored while busy,
    // so a start held high runs one count; power-down holds every register but
    // start_seen, and ends a running count with done high and pass low
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            count <= 11'd0;
            left <= 10'd0;
            mode <= 2'b00;
        end else begin
            start_seen <= start;
            if (pd) begin
                if (busy) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    pass <= 1'b0;
                end
            end else if (busy) begin
                count <= total;
                left <= left - 10'd1;
                if (left == 10'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    pass <= inside_window(mode, total);
                end
            end else if (start && !start_seen) begin
                busy <= 1'b1;
                done <= 1'b0;
                pass <= 1'b0;
                count <= 11'd0;
                left <= 10'(LENGTH - 1);
                mode <= test;
            end
        end
    end

endmodule
