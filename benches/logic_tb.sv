// Control logic testbench

`timescale 1ns / 1ps

module logic_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] phase = '0;
    logic [2:0] trim_in = '0;
    logic       trim_load = 1'b0;
    logic       trim_start = 1'b0;
    logic       trim_cmp = 1'b0;
    logic       trim_valid = 1'b0;
    logic       trim_done;
    logic [4:0] alpha, alpha_n;
    logic [3:0] quad;
    logic [2:0] trim, trim_n;

    int checks = 0;
    int failures = 0;

    beam_ctrl dut (.*);

`include "beam_codemap.svh"

    always #10 clk = ~clk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    // lines that a phase code asks for
    // Code n stands for 5.625 + 11.25 n degrees. Its quadrant q, which moves
    // both sides of every path by q buses of 90 degrees, selects quad bit q,
    // and its step inside the quadrant selects one entry of the generated map.
    // The landing phase of each entry is judged by the model in the phase
    // bench, so this bench stops at the map.
    function automatic logic [8:0] wanted_lines(input int code);
        real target;
        int  quadrant;
        int  step;
        target   = 5.625 + 11.25 * code;
        quadrant = $rtoi(target / 90.0);
        step     = $rtoi((target - 90.0 * quadrant) / 11.25);
        return {bank_code(step[2:0]), 4'b0001 << quadrant};
    endfunction

    task automatic check_lines(input int code, input string when);
        logic [8:0] wanted;
        wanted = wanted_lines(code);
        check(alpha === wanted[8:4],
              $sformatf("%s: code %0d gives bank %0d, want %0d", when, code, alpha, wanted[8:4]));
        check(quad === wanted[3:0],
              $sformatf("%s: code %0d gives quad %b, want %b", when, code, quad, wanted[3:0]));
        check(alpha_n === ~alpha, $sformatf("%s: alpha_n %b is not the complement of alpha %b", when, alpha_n, alpha));
    endtask

    task automatic check_trim_lines(input logic [2:0] wanted, input string when);
        check(trim === wanted, $sformatf("%s: trim %0d, want %0d", when, trim, wanted));
        check(trim_n === ~trim, $sformatf("%s: trim_n %b is not the complement of trim %b", when, trim_n, trim));
    endtask

    task automatic load_trim(input logic [2:0] code);
        trim_in = code;
        @(negedge clk) trim_load = 1'b1;
        @(negedge clk) trim_load = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // one search against a compare threshold
    // The element's compare is 1 while the input conductance lies below its
    // threshold, and more trim capacitance raises the conductance, so here it
    // is 1 while the trim code lies below a threshold code, and the search
    // must end one code under it. Each answer comes many clocks after the code
    // moves, and trim_cmp holds the opposite level between answers, so a
    // search that reads it outside trim_valid keeps the wrong bits. With
    // moving set, a new phase code is written in every step. Only the bit
    // under test may move while trim_valid is high.
    task automatic search(input int threshold, input int start, input bit moving, output logic [11:0] trace);
        int         lead;
        int         width;
        int         code;
        logic [2:0] tested;

        trace = '0;
        @(negedge clk) trim_start = 1'b1;
        repeat (4) @(negedge clk);
        trim_start = 1'b0;
        for (int step = 0; step < 3; step++) begin
            lead  = 16 + (7 * threshold + 5 * start + 11 * step) % 40;
            width = 4 + (threshold + 3 * step) % 12;
            if (moving) begin
                code = (7 * threshold + 13 * step + start) % 32;
                phase = code[4:0];
                repeat (4) @(posedge clk);
                #1 check_lines(code, $sformatf("search %0d/%0d step %0d", threshold, start, step));
                repeat (lead - 4) @(posedge clk);
            end else begin
                repeat (lead) @(posedge clk);
            end
            #1 check(!trim_done, $sformatf("search %0d/%0d: trim_done before answer %0d", threshold, start, step));
            trace[3 * step +: 3] = trim;
            tested = 3'b100 >> step;
            trim_cmp = (trim < threshold);
            repeat (3) @(posedge clk);
            trim_valid = 1'b1;
            repeat (width) begin
                @(posedge clk);
                #1 check((trim | tested) === (trace[3 * step +: 3] | tested),
                         $sformatf("search %0d/%0d: trim moved from %0d to %0d while trim_valid was high",
                                   threshold, start, trace[3 * step +: 3], trim));
            end
            trim_valid = 1'b0;
            trim_cmp = ~trim_cmp;
        end
        for (int count = 0; count < 100 && !trim_done; count++)
            @(posedge clk);
        #1 check(trim_done === 1'b1, $sformatf("search %0d/%0d: trim_done never rose", threshold, start));
        check(trim_n === ~trim, $sformatf("search %0d/%0d: trim_n is not the complement of trim", threshold, start));
        trace[9 +: 3] = trim;
    endtask

    initial begin
        logic [11:0] still;
        logic [11:0] moved;
        logic [8:0]  previous;
        logic [8:0]  next;
        int          wanted;

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        phase = 5'd31;
        repeat (4) @(posedge clk);

        // map every phase code
        $display("logic_tb: phase map");
        for (int code = 0; code < 32; code++) begin
            previous = wanted_lines((code + 31) % 32);
            next = wanted_lines(code);
            phase = code[4:0];
            repeat (4) begin
                @(posedge clk);
                #1 check({alpha, quad} === previous || {alpha, quad} === next,
                         $sformatf("map code %0d: bank %0d and quad %b belong to neither code", code, alpha, quad));
            end
            check_lines(code, "map");
            check_trim_lines(3'd4, $sformatf("map code %0d", code));
        end

        // write the shadow register directly
        $display("logic_tb: trim_load");
        for (int code = 0; code < 8; code++) begin
            load_trim(code[2:0]);
            #1 check_trim_lines(code[2:0], "trim_load");
        end
        trim_in = 3'd0;

        // search from every start to every threshold
        $display("logic_tb: trim search");
        phase = 5'd0;
        for (int threshold = 0; threshold <= 8; threshold++) begin
            for (int start = 0; start < 8; start++) begin
                load_trim(start[2:0]);
                search(threshold, start, 1'b0, still);
                wanted = (threshold == 0) ? 0 : threshold - 1;
                check(still[11:9] === wanted[2:0],
                      $sformatf("search %0d/%0d ends at %0d, want %0d", threshold, start, still[11:9], wanted));
            end
        end

        // a phase code written during a search
        $display("logic_tb: phase codes during a search");
        for (int threshold = 0; threshold <= 8; threshold++) begin
            phase = 5'd0;
            load_trim(3'd3);
            search(threshold, 3, 1'b0, still);
            phase = 5'd0;
            load_trim(3'd3);
            search(threshold, 3, 1'b1, moved);
            check(moved === still,
                  $sformatf("threshold %0d: codes %o during a phase change, %o without", threshold, moved, still));
        end

        $display("logic_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
