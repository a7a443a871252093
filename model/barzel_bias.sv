// Barzel starving bias
`timescale 1fs / 1fs

module barzel_bias (
    input  logic       sleep,
    input  logic [2:0] trim,
    output real        current
);
    real code_current [0:7];
    real dead_time;
    real settle_tau;
    real step;
    real released_at;

    // read the fitted code currents and start-up
    initial begin
        for (int code = 0; code < 8; code++) begin
            real value;
            if (!$value$plusargs($sformatf("bias_i%0d=%%f", code), value))
                $fatal(1, "bias_i%0d is not given", code);
            code_current[code] = value;
        end
        if (!$value$plusargs("bias_dead=%f", dead_time)) $fatal(1, "bias_dead is not given");
        if (!$value$plusargs("bias_tau=%f", settle_tau)) $fatal(1, "bias_tau is not given");
        step = 10e-12;
        released_at = 0.0;
        current = 0.0;

        // settle as a dead time and one pole after release
        // The loop starts once the parameters are read, so that a missing one stops the run.
        forever begin
            #(step * 1e15);
            if (sleep !== 1'b0) begin
                current = 0.0;
            end else begin
                real age;
                age = $realtime * 1e-15 - released_at - dead_time;
                current = age <= 0.0 ? 0.0 : code_current[trim] * (1.0 - $exp(-age / settle_tau));
            end
        end
    end

    // note the end of sleep
    always @(negedge sleep) released_at = $realtime * 1e-15;
endmodule
