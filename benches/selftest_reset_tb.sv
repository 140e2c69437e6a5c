`timescale 1ns / 1ps

module selftest_reset_tb;

    localparam real PERIOD = 3906.25;
    localparam int LENGTH = 1024;

    logic        clk = 1'b1;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  test = 2'b00;
    logic        dout = 1'b0;
    logic        busy, done, pass;
    logic [10:0] count;

    selftest dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // outputs checked on both edges from the first reset on
    bit armed = 0;
    int unknowns = 0;
    int checks = 0;
    int passes [4] = '{0, 0, 0, 0};

    task automatic check(input string where);
        checks++;
        if ((^{busy, done, pass, count}) === 1'bx) begin
            unknowns++;
            if (unknowns <= 10)
                $display("unknown at %0t (%s): busy=%b done=%b pass=%b count=%b", $time, where,
                         busy, done, pass, count);
        end
    endtask

    always @(posedge clk) if (armed) #1 check("rising");
    always @(negedge clk) if (armed) begin
        #1 check("falling");
        if (done === 1'b1 && pass === 1'b1) passes[test]++;
    end

    // a density of ones out of every eight clocks, driven 100 ns after clk rises
    task automatic count_with(input logic [1:0] mode, input int eighths, input int clocks);
        @(posedge clk);
        test = mode;
        #200 start = 1'b1;
        for (int i = 0; i < clocks; i++) begin
            @(posedge clk);
            #100 dout = (i % 8) < eighths;
            if (i == 0) start = 1'b0;
        end
    endtask

    task automatic reset_between_edges(input real after);
        #(after) rst_n = 1'b0;
        #1 check("in reset");
        #(PERIOD * 1.3) rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(PERIOD / 4);
        rst_n = 1'b0;
        armed = 1;
        #1 check("in reset");
        #(PERIOD) rst_n = 1'b1;

        // both windows, whole counts
        count_with(2'b01, 4, LENGTH + 4);
        count_with(2'b10, 5, LENGTH + 4);

        // resets in the middle of a count, away from the edges and right at each
        fork
            count_with(2'b10, 5, 300);
            reset_between_edges(PERIOD * 100.3);
        join
        fork
            count_with(2'b01, 4, 300);
            begin
                repeat (150) @(negedge clk);
                rst_n = 1'b0;
                #1 check("in reset");
                @(posedge clk) rst_n = 1'b1;
            end
        join
        fork
            count_with(2'b01, 4, 300);
            begin
                repeat (150) @(posedge clk);
                rst_n = 1'b0;
                #1 check("in reset");
                @(negedge clk) rst_n = 1'b1;
            end
        join

        // power-down in a count, with a reset inside it
        fork
            count_with(2'b01, 4, 300);
            begin
                repeat (100) @(posedge clk);
                pd = 1'b1;
                repeat (20) @(posedge clk);
                rst_n = 1'b0;
                #1 check("in reset");
                @(negedge clk) rst_n = 1'b1;
                repeat (20) @(posedge clk);
                pd = 1'b0;
            end
        join

        // a start during reset, then a whole count after it
        rst_n = 1'b0;
        start = 1'b1;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        start = 1'b0;
        count_with(2'b10, 5, LENGTH + 4);
        count_with(2'b00, 4, LENGTH + 4);
        count_with(2'b11, 5, LENGTH + 4);

        // each window must have passed, or the run proves little
        if (passes[1] == 0 || passes[2] == 0 || passes[0] != 0 || passes[3] != 0)
            $display("error: clocks with pass by mode 00 %0d, 01 %0d, 10 %0d, 11 %0d", passes[0],
                     passes[1], passes[2], passes[3]);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
