`timescale 1ns / 1ps

module selftest_tb;

`include "selftest_window.svh"

    localparam real PERIOD = 3906.25;
    localparam int LENGTH = 1024;

    // DOUT holds for 15 ns after clk rises and is valid from 100 ns
    localparam real DOUT_HOLD = 15.0;
    localparam real DOUT_VALID = 100.0;
    localparam real START_DELAY = 200.0;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  test = 2'b00;
    logic        dout = 1'bx;
    logic        busy, done, pass;
    logic [10:0] count;

    selftest dut (.*);

    // high first, as the modulator bench
    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int cases = 0;
    logic bits [LENGTH];
    string case_dir;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    function automatic string trimmed(input string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                                 || text[last] == "\r")) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic bit is_bit(input byte character);
        return character == "0" || character == "1";
    endfunction

    // $readmemb form, strictly: a comment line, then exactly LENGTH bits a line
    task automatic read_bits(input string path, output int status);
        int fd;
        int lines = 0;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail($sformatf("%s: cannot open", path));
            status = -1;
            return;
        end
        if ($fgets(line, fd) != 0) line = trimmed(line);
        else line = "";
        if (line.len() < 2 || line.substr(0, 1) != "//") begin
            fail($sformatf("%s: first line is not a // comment", path));
            $fclose(fd);
            status = -1;
            return;
        end
        while ($fgets(line, fd) != 0) begin
            line = trimmed(line);
            if (lines >= LENGTH) begin
                if (line != "") begin
                    fail($sformatf("%s: more than %0d bits", path, LENGTH));
                    $fclose(fd);
                    status = -1;
                    return;
                end
            end else if (line == "0" || line == "1") begin
                bits[lines] = line == "1";
                lines++;
            end else begin
                fail($sformatf("%s: line %0d is not a bit: '%s'", path, lines + 2, line));
                $fclose(fd);
                status = -1;
                return;
            end
        end
        $fclose(fd);
        if (lines != LENGTH) begin
            fail($sformatf("%s: %0d bits, %0d needed", path, lines, LENGTH));
            status = -1;
            return;
        end
        status = 0;
    endtask

    function automatic logic [10:0] ones();
        logic [10:0] total = 0;
        for (int i = 0; i < LENGTH; i++) total += bits[i];
        return total;
    endfunction

    // drive bit i of bits from 100 ns after the rising edge of its clock
    task automatic drive_bit(input logic value);
        #(DOUT_HOLD) dout = 1'bx;
        #(DOUT_VALID - DOUT_HOLD) dout = value;
    endtask

    // one count: start on the falling edge of clock 0, bits on clocks 1 to LENGTH;
    // restart pulses start again halfway through, which must be ignored
    task automatic run_count(input string name, input logic [1:0] mode, input logic expected,
                             input bit restart);
        logic [10:0] want;
        want = ones();
        cases++;

        @(posedge clk);
        test = mode;
        #(START_DELAY) start = 1'b1;
        @(negedge clk);
        #1;
        if (busy !== 1'b1 || done !== 1'b0 || pass !== 1'b0 || count !== 11'd0)
            fail($sformatf("%s: after start busy=%b done=%b pass=%b count=%0d", name, busy, done,
                           pass, count));

        for (int i = 0; i < LENGTH; i++) begin
            @(posedge clk);
            fork
                drive_bit(bits[i]);
                begin
                    #(START_DELAY);
                    if (i == 0) start = 1'b0;
                    if (restart && i == LENGTH / 2) start = 1'b1;
                    if (restart && i == LENGTH / 2 + 2) start = 1'b0;
                end
            join
            @(negedge clk);
            #1;
            if (i < LENGTH - 1 && (busy !== 1'b1 || done !== 1'b0)) begin
                fail($sformatf("%s: clock %0d of the count busy=%b done=%b", name, i + 1, busy, done));
                break;
            end
        end

        if (busy !== 1'b0 || done !== 1'b1)
            fail($sformatf("%s: at the end busy=%b done=%b", name, busy, done));
        if (count !== want)
            fail($sformatf("%s: count %0d, the file holds %0d ones", name, count, want));
        if (pass !== expected)
            fail($sformatf("%s: pass=%b, %b expected (count %0d, test %b)", name, pass, expected,
                           count, mode));

        // result holds while DOUT runs on, with the mode pins moved
        for (int i = 0; i < 3; i++) begin
            @(posedge clk);
            test = ~mode;
            drive_bit(~bits[i]);
            @(negedge clk);
            #1;
            if (busy !== 1'b0 || done !== 1'b1 || count !== want || pass !== expected)
                fail($sformatf("%s: %0d clocks after the end busy=%b done=%b pass=%b count=%0d",
                               name, i + 1, busy, done, pass, count));
        end
        @(posedge clk);
        #(DOUT_HOLD) dout = 1'bx;
        $display("case %s test %b count %0d pass %b", name, mode, count, pass);
    endtask

    // cases listed as: name, mode as two binary digits, expected pass
    task automatic run_index();
        int fd;
        int number = 0;
        int fields;
        string line, name, mode_text, extra;
        int expected;
        int status;
        logic [1:0] mode;

        fd = $fopen({case_dir, "/index.txt"}, "r");
        if (fd == 0) begin
            fail({case_dir, "/index.txt: cannot open"});
            return;
        end
        while ($fgets(line, fd) != 0) begin
            number++;
            line = trimmed(line);
            if (line == "" || line[0] == "#") continue;
            extra = "";
            fields = $sscanf(line, "%s %s %d %s", name, mode_text, expected, extra);
            if (fields != 3 || mode_text.len() != 2
                || !is_bit(mode_text[0]) || !is_bit(mode_text[1])
                || (expected != 0 && expected != 1)) begin
                fail($sformatf("index.txt line %0d unreadable: '%s'", number, line));
                continue;
            end
            mode = {mode_text[0] == "1", mode_text[1] == "1"};
            read_bits({case_dir, "/", name, ".mem"}, status);
            if (status == 0)
                run_count(name, mode, expected[0], cases == 0);
        end
        $fclose(fd);
    endtask

    // streams with their ones at exactly the edges of each window
    task automatic run_edges(input logic [1:0] mode, input logic [10:0] low, input logic [10:0] high);
        logic [10:0] totals [4];
        logic [10:0] total;
        totals = '{low - 11'd1, low, high, high + 11'd1};
        for (int k = 0; k < 4; k++) begin
            total = totals[k];
            // ones spread over the count, so that the last clock carries some
            for (int i = 0; i < LENGTH; i++)
                bits[i] = ((i + 1) * total / LENGTH) != (i * total / LENGTH);
            run_count($sformatf("edge_%b_%0d", mode, total), mode, k == 1 || k == 2, 1'b0);
        end
    endtask

    // power-down in the middle of a count in the window: the count ends at once with done
    // high and pass low, holds through power-down, and a start raised there is ignored
    task automatic run_power_down(input logic [1:0] mode, input logic [10:0] total);
        logic [10:0] held;
        cases++;
        for (int i = 0; i < LENGTH; i++)
            bits[i] = ((i + 1) * total / LENGTH) != (i * total / LENGTH);
        @(posedge clk);
        test = mode;
        #(START_DELAY) start = 1'b1;
        for (int i = 0; i < 300; i++) begin
            @(posedge clk);
            fork
                drive_bit(bits[i]);
                begin
                    #(START_DELAY);
                    if (i == 0) start = 1'b0;
                    if (i == 299) pd = 1'b1;
                end
            join
        end
        @(negedge clk);
        #1;
        held = count;
        if (busy !== 1'b0 || done !== 1'b1 || pass !== 1'b0)
            fail($sformatf("power-down %b: at entry busy=%b done=%b pass=%b", mode, busy, done, pass));
        for (int i = 0; i < 20; i++) begin
            @(posedge clk);
            fork
                drive_bit(1'b1);
                begin
                    #(START_DELAY);
                    if (i == 5) start = 1'b1;
                    if (i == 19) pd = 1'b0;
                end
            join
            @(negedge clk);
            #1;
            if (busy !== 1'b0 || done !== 1'b1 || pass !== 1'b0 || count !== held)
                fail($sformatf("power-down %b: clock %0d in it busy=%b done=%b pass=%b count=%0d",
                               mode, i + 1, busy, done, pass, count));
        end
        for (int i = 0; i < 4; i++) begin
            @(posedge clk);
            drive_bit(1'b0);
            @(negedge clk);
            #1;
            if (busy !== 1'b0 || done !== 1'b1 || count !== held)
                fail($sformatf("power-down %b: clock %0d after it, with start high, busy=%b done=%b",
                               mode, i + 1, busy, done));
        end
        start = 1'b0;
        @(posedge clk);
        #(DOUT_HOLD) dout = 1'bx;
        $display("case power_down_%b count %0d held", mode, held);
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", case_dir)) case_dir = "tests/cases/selftest";

        #(PERIOD / 4) rst_n = 1'b1;
        repeat (2) @(posedge clk);

        run_index();
        if (cases == 0) fail("no case in index.txt");

        run_edges(2'b01, OFFSET_LO, OFFSET_HI);
        run_edges(2'b10, GAIN_LO, GAIN_HI);

        // power-down in a count, then a whole count that must pass again
        run_power_down(2'b10, GAIN_LO + 11'd2);
        for (int i = 0; i < LENGTH; i++)
            bits[i] = ((i + 1) * (GAIN_LO + 2) / LENGTH) != (i * (GAIN_LO + 2) / LENGTH);
        run_count("after_power_down", 2'b10, 1'b1, 1'b0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
