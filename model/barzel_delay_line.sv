// Barzel delay line
`timescale 1fs / 1fs

module barzel_delay_line (
    input  real        current,
    input  logic       launch,
    output logic [6:0] taps
);
    real input_delay;
    real fall_charge, fall_fixed;
    real rise_charge, rise_fixed;
    real slowest;

    // read the fitted stage delays
    initial begin
        if (!$value$plusargs("line_input=%f", input_delay)) $fatal(1, "line_input is not given");
        if (!$value$plusargs("line_fall_q=%f", fall_charge)) $fatal(1, "line_fall_q is not given");
        if (!$value$plusargs("line_fall_t=%f", fall_fixed)) $fatal(1, "line_fall_t is not given");
        if (!$value$plusargs("line_rise_q=%f", rise_charge)) $fatal(1, "line_rise_q is not given");
        if (!$value$plusargs("line_rise_t=%f", rise_fixed)) $fatal(1, "line_rise_t is not given");
        slowest = 5e-9;
        taps = 7'b1010101 ^ 7'b1111111;
    end

    // Stage delay t = C V / I plus a fixed part, taken at the current when the edge enters
    function automatic real stage_delay(input logic rising_out, input real amps);
        real delay;
        if (amps <= 0.0) return slowest;
        delay = rising_out ? rise_charge / amps + rise_fixed : fall_charge / amps + fall_fixed;
        return delay > slowest ? slowest : delay;
    endfunction

    // T0 follows the launch and each stage inverts the tap before it
    always @(launch) taps[0] <= #(input_delay * 1e15) launch;

    for (genvar stage = 1; stage < 7; stage++) begin : stages
        always @(taps[stage - 1]) begin
            logic next;
            next = ~taps[stage - 1];
            taps[stage] <= #(stage_delay(next, current) * 1e15) next;
        end
    end
endmodule
