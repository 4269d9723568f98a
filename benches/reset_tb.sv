// Control logic reset test

`timescale 1ns / 1ps

module reset_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [4:0] phase = 'x;
    logic [2:0] trim_in = 'x;
    logic       trim_load = 1'bx;
    logic       trim_start = 1'bx;
    logic       trim_cmp = 1'bx;
    logic       trim_valid = 1'bx;
    logic       trim_done;
    logic [4:0] alpha, alpha_n;
    logic [3:0] quad;
    logic [2:0] trim, trim_n;

    string unknown[$];

    beam_ctrl dut (.*);

    always #10 clk = ~clk;

    task automatic look(input string name, input logic [4:0] value, input string when);
        if ($isunknown(value)) begin
            $display("reset_tb: %s is %b %s", name, value, when);
            foreach (unknown[index])
                if (unknown[index] == name)
                    return;
            unknown.push_back(name);
        end
    endtask

    task automatic look_all(input string when);
        $display("reset_tb: outputs %s", when);
        look("trim_done", {4'b0, trim_done}, when);
        look("alpha", alpha, when);
        look("alpha_n", alpha_n, when);
        look("quad", {1'b0, quad}, when);
        look("trim", {2'b0, trim}, when);
        look("trim_n", {2'b0, trim_n}, when);
    endtask

    // power up with every input unknown
    // The reset is asserted before the first clock edge and the inputs stay
    // unknown through it, so nothing but the reset may set the outputs.
    initial begin
        #2 rst_n = 1'b0;
        #2 look_all("in reset before the first clock edge");

        repeat (5) @(posedge clk);
        #1 look_all("in reset after five clock edges");

        // release with the inputs at their idle levels
        phase = '0;
        trim_in = '0;
        trim_load = 1'b0;
        trim_start = 1'b0;
        trim_cmp = 1'b0;
        trim_valid = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #1 look_all("ten clock edges after the release");

        $display("unknown_outputs = %0d", unknown.size());
        $finish;
    end
endmodule
