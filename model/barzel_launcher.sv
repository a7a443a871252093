// Barzel launcher
`timescale 1fs / 1fs

module barzel_launcher #(
    parameter real DELAY = 100e-12
) (
    input  logic clk,
    input  logic data,
    input  logic pd,
    output logic launch
);
    logic bit_held;

    initial begin
        bit_held = 1'b0;
        launch = 1'b0;
    end

    // sample on the falling clock edge and launch on the next rising edge
    always @(negedge clk) begin
        bit_held = data === 1'b1 && pd === 1'b0;
        launch <= #(DELAY * 1e15) 1'b0;
    end

    always @(posedge clk) begin
        if (bit_held && pd === 1'b0) launch <= #(DELAY * 1e15) 1'b1;
    end
endmodule
