// Start-up counter of the charge pump: counts clk edges after rst_n rises and raises
// `done` (sticky) after TC cycles; `done` moves the pump from state 00 to state 11.
module counter #(
    parameter integer TC = 48,                 // terminal count, clock cycles
    parameter integer W  = $clog2(TC + 1)
) (
    input  wire clk,
    input  wire rst_n,
    output reg  done
);
    reg [W-1:0] count;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= {W{1'b0}};
            done  <= 1'b0;
        end else if (!done) begin
            count <= count + 1'b1;
            if (count == TC - 1)
                done <= 1'b1;
        end
    end
endmodule
