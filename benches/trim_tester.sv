// Trim search tester

`timescale 1ns / 1ps

module trim_tester;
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

    string answers;
    int    step;

    beam_ctrl dut (.*);

    always #10 clk = ~clk;

    // print the map, then search with the answers given so far
    // Each answer is the transistors' compare, 1 while the input conductance
    // lies below its threshold. A real tester answers microseconds after the
    // code moves, and trim_cmp holds a stale level in between, so the answers
    // come late and the idle level is the opposite of the coming answer.
    initial begin
        if (!$value$plusargs("answers=%s", answers))
            answers = "";
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        for (int code = 0; code < 32; code++) begin
            phase = code[4:0];
            repeat (4) @(posedge clk);
            $display("map_%0d = %0d %0d", code, alpha, quad);
            if (alpha_n !== ~alpha)
                $fatal(1, "alpha_n is not the complement of alpha at code %0d", code);
        end
        trim_start = 1'b1;
        repeat (4) @(posedge clk);
        trim_start = 1'b0;
        for (step = 0; step < 3; step++) begin
            repeat (40) @(posedge clk);
            if (trim_done)
                $fatal(1, "trim_done rose before the third answer");
            if (step >= answers.len()) begin
                $display("trim_request = %0d", trim);
                $finish;
            end
            trim_cmp = (answers[step] == "1");
            repeat (3) @(posedge clk);
            trim_valid = 1'b1;
            repeat (12) @(posedge clk);
            trim_valid = 1'b0;
            trim_cmp = ~trim_cmp;
        end
        for (int wait_count = 0; wait_count < 100 && !trim_done; wait_count++)
            @(posedge clk);
        if (!trim_done)
            $fatal(1, "trim_done never rose");
        if (trim_n !== ~trim)
            $fatal(1, "trim_n is not the complement of trim");
        $display("trim_code = %0d", trim);
        $finish;
    end
endmodule
