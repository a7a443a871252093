// Barzel edge combiner
`timescale 1fs / 1fs

module barzel_edge_combiner (
    input  logic [6:0] taps,
    output logic [2:0] pulses
);
    real rise_delay;
    real fall_delay;

    initial begin
        if (!$value$plusargs("comb_rise=%f", rise_delay)) $fatal(1, "comb_rise is not given");
        if (!$value$plusargs("comb_fall=%f", fall_delay)) $fatal(1, "comb_fall is not given");
        pulses = 3'b000;
    end

    // each pulse is high while both taps of its pair are high
    for (genvar pair = 0; pair < 3; pair++) begin : pairs
        always @(taps[2 * pair] or taps[2 * pair + 1]) begin
            logic next;
            next = taps[2 * pair] & taps[2 * pair + 1];
            pulses[pair] <= #((next ? rise_delay : fall_delay) * 1e15) next;
        end
    end
endmodule
