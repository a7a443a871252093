// Barzel launcher
`timescale 1fs / 1fs

module barzel_launcher #(
    parameter real DELAY = 100e-12
) (
    input  logic clk,
    input  logic data,
    input  logic enable,
    input  logic sleep,
    output logic launch
);
    logic bit_held;
    logic gate;

    initial begin
        bit_held = 1'b0;
        launch = 1'b0;
    end

    // Sample DATA and EN on the falling edge of the gated clock, cleared in sleep
    always @(negedge clk or posedge sleep) begin
        if (sleep !== 1'b0) bit_held <= 1'b0;
        else bit_held <= data === 1'b1 && enable === 1'b1;
    end

    // Pass the high half of the gated clock while the sampled bit is one
    assign gate = bit_held && clk === 1'b1 && sleep === 1'b0;

    always @(gate) launch <= #(DELAY * 1e15) gate;
endmodule
