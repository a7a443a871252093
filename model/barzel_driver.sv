// Barzel driver and antenna coupling
`timescale 1fs / 1fs

module barzel_driver (
    input  logic [2:0] pulses,
    output real        ant
);
    real supply;
    real drop;
    real edge_tau;
    real pull_up;
    real coupling;
    real antenna;
    real pad;
    real step;
    real drive;
    real cap_voltage;
    real source_voltage;

    // read the fitted swing and the measured passives
    initial begin
        if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "vdd is not given");
        if (!$value$plusargs("drive_drop=%f", drop)) $fatal(1, "drive_drop is not given");
        if (!$value$plusargs("drive_edge=%f", edge_tau)) $fatal(1, "drive_edge is not given");
        if (!$value$plusargs("pull_up=%f", pull_up)) $fatal(1, "pull_up is not given");
        if (!$value$plusargs("coupling=%f", coupling)) $fatal(1, "coupling is not given");
        if (!$value$plusargs("antenna=%f", antenna)) $fatal(1, "antenna is not given");
        if (!$value$plusargs("pad=%f", pad)) $fatal(1, "pad is not given");
        if (!$value$plusargs("driver_step=%f", step)) $fatal(1, "driver_step is not given");
        if (step <= 0.0) $fatal(1, "driver_step must be positive");
        drive = 0.0;
        cap_voltage = supply;
        ant = 0.0;

        // Step the drive node and the coupling network at a fixed step, backward Euler.
        // The drive node is a Thevenin source (supply less drop while a pulse is on, reached
        // through one pole of the pulse edge) behind the pull-up, coupled by the MIM capacitor
        // into the antenna resistance and the pad. The loop starts only once every parameter
        // is read, because a zero step would hang the simulation at time 0.
        forever begin
            real on, a, b, g, det, rhs_cap, rhs_ant, next_cap;
            #(step * 1e15);
            on = (pulses != 3'b000) ? 1.0 : 0.0;
            drive = drive + (on - drive) * (1.0 - $exp(-step / edge_tau));
            source_voltage = supply - drop * drive;
            g = 1.0 / pull_up;
            a = step * g / coupling;
            b = step / pad;
            rhs_cap = cap_voltage + a * source_voltage;
            rhs_ant = ant + b * g * source_voltage;
            det = (1.0 + a) * (1.0 + b * g + b / antenna) - a * b * g;
            next_cap = (rhs_cap * (1.0 + b * g + b / antenna) - a * rhs_ant) / det;
            ant = ((1.0 + a) * rhs_ant - b * g * rhs_cap) / det;
            cap_voltage = next_cap;
        end
    end
endmodule
