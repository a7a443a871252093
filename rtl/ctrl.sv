// Barzel controller

`timescale 1ns / 1ps

module ctrl (
    input  logic       CLK,
    input  logic       PD,
    input  logic [2:0] TRIM,
    output logic       EN,
    output logic       SLEEP,
    output logic [2:0] TRIM_Q
);

    logic clock_gated;
    logic stage1;
    logic stage2;

    // Stop the clock on SLEEP
    // SLEEP rises just after a falling edge, while CLK is low, so the gate cannot glitch.
    assign clock_gated = CLK & ~SLEEP;

    // Synchronise release and entry on the falling edge
    // Both stages sample PD, so EN drops at the first falling edge after PD rises and rises
    // at the second after PD falls.
    always_ff @(negedge clock_gated or posedge SLEEP) begin
        if (SLEEP) begin
            stage1 <= 1'b0;
            stage2 <= 1'b0;
        end else begin
            stage1 <= ~PD;
            stage2 <= stage1 & ~PD;
        end
    end

    assign EN = stage2;

    // Enter sleep one falling edge after EN drops, and leave it at once when PD falls
    always_ff @(negedge clock_gated or negedge PD) begin
        if (!PD)
            SLEEP <= 1'b0;
        else
            SLEEP <= ~stage2;
    end

    // Hold the trim code while awake
    // The latches open only in sleep, so a code written just after PD rises never reaches a
    // burst still to come. They have no reset, so the code taken in sleep is kept.
    always_latch begin
        if (SLEEP)
            TRIM_Q = TRIM;
    end

endmodule
