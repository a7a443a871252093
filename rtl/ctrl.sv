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
    logic sleep_q;
    logic sleep_delayed;

    // Stop the clock on SLEEP
    // SLEEP rises in the low half of CLK, so the gate cannot glitch.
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
            sleep_q <= 1'b0;
        else
            sleep_q <= ~stage2;
    end

    // Delay the rise of SLEEP by about 1.5 ns
    // The last burst's line resets on the same falling edge, and clamping the bias under that
    // falling edge makes a pulse at ANT. Three kit delay buffers hold SLEEP back until the edge
    // has left the line, and SLEEP still rises before CLK does at the flow's slow corner.
    // dlygate4sd3_1 is not used, because its L = 0.5 um hvt pfet stops ngspice at ss.
`ifdef SYNTHESIS
    logic [2:0] delay_chain;

    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 sleep_delay0 (.A(sleep_q), .X(delay_chain[0]));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 sleep_delay1 (.A(delay_chain[0]), .X(delay_chain[1]));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 sleep_delay2 (.A(delay_chain[1]), .X(delay_chain[2]));

    assign sleep_delayed = delay_chain[2];
`else
    assign #2.0 sleep_delayed = sleep_q;
`endif

    assign SLEEP = sleep_q & sleep_delayed;

    // Hold the trim code while awake
    // The latches open only in sleep, so a code written just after PD rises never reaches a
    // burst still to come. They have no reset, so the code taken in sleep is kept.
    always_latch begin
        if (SLEEP)
            TRIM_Q = TRIM;
    end

endmodule
