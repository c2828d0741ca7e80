// Self-checking bench: `done` must rise exactly TC clock edges after reset release,
// stay high, and clear on rst_n. Works on the RTL and on the mapped netlist.
`timescale 1ns/1ps
module counter_tb;
    parameter integer TC = 48;
    reg clk = 1'b0, rst_n = 1'b0;
    wire done;
    integer edges = 0, errors = 0, k;
`ifdef GATE
    counter dut (.clk(clk), .rst_n(rst_n), .done(done));
`else
    counter #(.TC(TC)) dut (.clk(clk), .rst_n(rst_n), .done(done));
`endif
    always #500 clk = ~clk;                  // 1 MHz
    task check(input expected, input [255:0] what);
        if (done !== expected) begin
            errors = errors + 1;
            $display("FAIL %0s: done=%b expected %b after %0d edges", what, done, expected, edges);
        end
    endtask
    initial begin
        repeat (3) @(negedge clk);
        check(1'b0, "in reset");
        rst_n = 1'b1;
        for (k = 1; k <= TC + 5; k = k + 1) begin
            @(posedge clk); #10;
            edges = k;
            check(k >= TC, "counting");
        end
        repeat (20) @(posedge clk);
        #10 check(1'b1, "sticky");
        #100 rst_n = 1'b0;
        #10 check(1'b0, "async clear");
        @(negedge clk) rst_n = 1'b1;
        for (k = 1; k <= TC; k = k + 1) begin
            @(posedge clk); #10;
            edges = k;
            check(k >= TC, "second run");
        end
        if (errors == 0) $display("PASS counter TC=%0d", TC);
        else $display("FAIL counter: %0d errors", errors);
        $finish;
    end
endmodule
