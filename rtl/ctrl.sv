// Barzel controller

`timescale 1ns / 1ps

module ctrl (
    input  logic       CLK,
    input  logic       PD,
    input  logic [2:0] TRIM,
    output logic       EN,
    output logic [2:0] TRIM_Q
);

    logic clock_gated;
    logic stage1;
    logic stage2;

    // Stop the clock on the raw PD pin
    // The gate is static, so no flip-flop sees an edge while PD is high.
    assign clock_gated = CLK & ~PD;

    // Synchronise the release of PD on the falling edge
    always_ff @(negedge clock_gated or posedge PD) begin
        if (PD) begin
            stage1 <= 1'b0;
            stage2 <= 1'b0;
        end else begin
            stage1 <= 1'b1;
            stage2 <= stage1;
        end
    end

    assign EN = stage2;

    // Hold the trim code while awake
    // The latches have no reset, so the code written during power-down is kept.
    always_latch begin
        if (PD)
            TRIM_Q = TRIM;
    end

endmodule
