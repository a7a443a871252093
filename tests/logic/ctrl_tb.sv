// Controller testbench around the model

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real DATA_DELAY_NS = 0.3;
    localparam real SAMPLE_NS = 0.002;
    localparam int  WINDOW_SAMPLES = 4096;
    localparam int  CYCLES_PER_ONE = 3;
    localparam int  LAUNCH_EDGE = 3;

    // Lobe hysteresis at ANT, as the transistor benches judge it
    localparam real THRESHOLD_V = 0.025;
    localparam real THRESHOLD_SHARE = 0.25;

    // A burst may drift from the first of its wake by less than half a trim step (about 8%
    // at typical), and a new code must move the carrier to within a quarter step of the
    // ratio that the fitted code currents give.
    localparam real HELD_TOLERANCE = 0.04;
    localparam real STEP_TOLERANCE = 0.02;

    logic       clock = 1'b0;
    logic       data = 1'b0;
    logic       power_down;
    logic [2:0] trim = 3'b000;
    real        antenna;
    logic       enable;
    logic [2:0] trim_held;

    int         failures = 0;
    int         checks = 0;
    int         falling_edges = 0;
    int         seed = 7;
    realtime    release_time;
    realtime    sleep_time;
    logic [2:0] trim_written;

    barzel_tx dut (
        .clk  (clock),
        .data (data),
        .pd   (power_down),
        .trim (trim),
        .ant  (antenna)
    );

    assign enable = dut.controller.EN;
    assign trim_held = dut.controller.TRIM_Q;

    always #(PERIOD_NS / 2) clock = ~clock;

    // Record one check
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0t: %s (PD=%b EN=%b TRIM=%b TRIM_Q=%b)",
                     $realtime, what, power_down, enable, trim, trim_held);
        end
    endtask

    // Nominal half period of each code from the fitted stage delays and code currents
    real nominal_ns [0:7];

    task automatic read_fit();
        real fall_charge, fall_fixed, rise_charge, rise_fixed, amps;
        if (!$value$plusargs("line_fall_q=%f", fall_charge)) $fatal(1, "line_fall_q is not given");
        if (!$value$plusargs("line_fall_t=%f", fall_fixed)) $fatal(1, "line_fall_t is not given");
        if (!$value$plusargs("line_rise_q=%f", rise_charge)) $fatal(1, "line_rise_q is not given");
        if (!$value$plusargs("line_rise_t=%f", rise_fixed)) $fatal(1, "line_rise_t is not given");
        for (int code = 0; code < 8; code++) begin
            if (!$value$plusargs($sformatf("bias_i%0d=%%f", code), amps))
                $fatal(1, "bias_i%0d is not given", code);
            nominal_ns[code] = 0.5e9 * ((fall_charge + rise_charge) / amps + fall_fixed + rise_fixed);
            $display("code %0d: nominal half period %.1f ps", code, 1e3 * nominal_ns[code]);
        end
    endtask

    // PRBS7 data, changing just after each rising edge and running in power-down too
    logic [6:0] prbs = 7'h5a;

    always @(posedge clock) begin
        #(DATA_DELAY_NS);
        data = prbs[6];
        prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
    end

    // Count falling clock edges since release and check EN
    always @(negedge clock) begin
        if (power_down !== 1'b0) begin
            falling_edges = 0;
        end else begin
            falling_edges++;
            #0.1;
            check(enable === (falling_edges >= 2),
                  $sformatf("EN after falling edge %0d of release", falling_edges));
            if (falling_edges == 2)
                check(($realtime - release_time) > PERIOD_NS && ($realtime - release_time) <= 2 * PERIOD_NS + 0.1,
                      "EN rises between one and two periods after release");
        end
    end

    // Catch any clocked toggle in power-down
    // The instant PD rises is left out, because the reset and the clock gate act then.
    always @(dut.controller.clock_gated or dut.controller.stage1 or dut.controller.stage2 or enable) begin
        if (power_down === 1'b1 && $realtime > sleep_time)
            check(1'b0, "clocked node toggled in power-down");
    end

    // Sample ANT into the window of the current clock half
    real     window_times [0:WINDOW_SAMPLES - 1];
    real     window_values [0:WINDOW_SAMPLES - 1];
    int      window_count = 0;
    int      window_wanted = 0;
    string   window_context = "before the first release";
    realtime window_start = 0.0;
    int      sample_edges = 0;
    int      window_edge = 0;
    bit      pending_one = 0;

    always begin
        #(SAMPLE_NS);
        if (window_count < WINDOW_SAMPLES) begin
            window_times[window_count] = $realtime;
            window_values[window_count] = antenna;
            window_count++;
        end
    end

    // Carrier of the bursts since the last release
    int         wake_code;
    int         wake_bursts = 0;
    real        wake_first_ns;
    real        wake_sum_ns;
    int         last_code = -1;
    real        last_mean_ns;
    bit         wake_reported = 0;
    int         bits_judged = 0;
    int         ones_judged = 0;

    // Judge one clock half at ANT: exactly the cycles wanted, each half period within 50% to
    // 150% of nominal at the held code, and a carrier that stays where the code put it
    task automatic judge_window(input int wanted, input string context_name, input realtime start);
        real peak, level, v, v0, t, t0, last_zero, first_lobe, half, mean, nominal;
        real zeros [0:63];
        int  zero_count, state, positive, negative, first, cycles;
        bit  have_zero;

        // Take the level from the window's own peak
        peak = 0.0;
        for (int index = 0; index < window_count; index++) begin
            v = window_values[index] < 0.0 ? -window_values[index] : window_values[index];
            if (v > peak) peak = v;
        end
        level = THRESHOLD_SHARE * peak > THRESHOLD_V ? THRESHOLD_SHARE * peak : THRESHOLD_V;

        // Count lobes past the level and note the zero crossing before each change of sign
        state = 0;
        positive = 0;
        negative = 0;
        first = 0;
        zero_count = 0;
        have_zero = 0;
        last_zero = 0.0;
        for (int index = 0; index < window_count; index++) begin
            t = window_times[index];
            v = window_values[index];
            if (index > 0) begin
                t0 = window_times[index - 1];
                v0 = window_values[index - 1];
                if (((v0 < 0.0 && v >= 0.0) || (v0 > 0.0 && v <= 0.0)) && v != v0) begin
                    last_zero = t0 - v0 * (t - t0) / (v - v0);
                    have_zero = 1;
                end
            end
            if (first == 0 && (v > level || v < -level)) first_lobe = t;
            if (v > level && state != 1) begin
                if (state == -1 && have_zero && zero_count < 64) zeros[zero_count++] = last_zero;
                state = 1;
                positive++;
                if (first == 0) first = 1;
            end else if (v < -level && state != -1) begin
                if (state == 1 && have_zero && zero_count < 64) zeros[zero_count++] = last_zero;
                state = -1;
                negative++;
                if (first == 0) first = -1;
            end
        end
        if (first != 0 && !wake_reported && power_down === 1'b0) begin
            $display("first burst %.2f ns after release, from the bit of falling edge %0d", first_lobe - release_time,
                     window_edge);
            wake_reported = 1;
        end

        cycles = first >= 0 ? positive : negative;
        if (positive - negative > 1 || negative - positive > 1)
            cycles = positive > negative ? positive : negative;

        check(cycles == wanted, $sformatf("%0d cycles at ANT %s in the half period from %.3f ns, %0d expected",
                                          cycles, context_name, start, wanted));
        if (wanted == 0) return;

        // Check every half period against the held code's nominal
        nominal = nominal_ns[wake_code];
        mean = 0.0;
        for (int index = 1; index < zero_count; index++) begin
            half = zeros[index] - zeros[index - 1];
            mean += half;
            check(half >= 0.5 * nominal && half <= 1.5 * nominal,
                  $sformatf("half period %.1f ps of the burst from %.3f ns, nominal %.1f ps at code %0d",
                            1e3 * half, start, 1e3 * nominal, wake_code));
        end
        if (cycles != wanted || zero_count < 2) return;
        mean /= zero_count - 1;

        // Hold the carrier while awake, whatever TRIM does
        if (wake_bursts == 0) begin
            wake_first_ns = mean;
            wake_sum_ns = 0.0;
        end
        check(mean >= (1.0 - HELD_TOLERANCE) * wake_first_ns && mean <= (1.0 + HELD_TOLERANCE) * wake_first_ns,
              $sformatf("burst from %.3f ns has a mean half period of %.1f ps, %.1f ps at the first burst of this wake",
                        start, 1e3 * mean, 1e3 * wake_first_ns));
        wake_sum_ns += mean;
        wake_bursts++;
    endtask

    // Close the carrier record of one wake against the code before it
    task automatic close_wake();
        real mean, measured, expected;
        check(wake_bursts > 0, $sformatf("no burst measured at code %0d", wake_code));
        if (wake_bursts == 0) return;
        mean = wake_sum_ns / wake_bursts;
        $display("code %0d: %0d bursts, mean half period %.1f ps, nominal %.1f ps",
                 wake_code, wake_bursts, 1e3 * mean, 1e3 * nominal_ns[wake_code]);
        if (last_code >= 0) begin
            measured = mean / last_mean_ns;
            expected = nominal_ns[wake_code] / nominal_ns[last_code];
            check(measured >= (1.0 - STEP_TOLERANCE) * expected && measured <= (1.0 + STEP_TOLERANCE) * expected,
                  $sformatf("code %0d to %0d moved the half period by %.3f, the fit says %.3f",
                            last_code, wake_code, measured, expected));
        end
        last_code = wake_code;
        last_mean_ns = mean;
        wake_bursts = 0;
    endtask

    // Judge each clock half as it ends and set what the next one must hold
    always @(clock) begin
        judge_window(window_wanted, window_context, window_start);
        window_count = 0;
        window_start = $realtime;
        window_wanted = 0;
        window_edge = sample_edges;
        if (power_down !== 1'b0) begin
            sample_edges = 0;
            window_context = "in power-down";
        end else if (clock === 1'b0) begin
            // The launcher samples DATA and EN here
            sample_edges++;
            window_context = "in the low half of CLK";
            pending_one = sample_edges >= LAUNCH_EDGE && data === 1'b1;
        end else if (sample_edges < LAUNCH_EDGE) begin
            window_context = "before the first launch allowed after release";
        end else begin
            window_wanted = pending_one ? CYCLES_PER_ONE : 0;
            window_context = pending_one ? "for a one" : "for a zero";
            bits_judged++;
            if (pending_one) ones_judged++;
        end
        if (clock === 1'b1) pending_one = 0;
    end

    // The launcher's flip-flop is cleared while PD is high
    always @(posedge power_down) pending_one = 0;

    // Sleep at a phase clear of a burst, and write a new trim code
    // A burst still in the line when PD rises would stretch in the model, whose stages stop
    // with the bias, so PD rises at least 2.5 ns after a rising edge.
    task automatic sleep_and_trim(input real phase_ns, input logic [2:0] code);
        @(posedge clock);
        #(phase_ns);
        power_down = 1'b1;
        sleep_time = $realtime;
        #0.1;
        check(enable === 1'b0, "EN cleared as PD rises");
        #(3 * PERIOD_NS + 1.3);
        trim = code;
        #0.1;
        check(trim_held === code, "TRIM_Q follows TRIM in power-down");
        trim_written = code;
        #(2 * PERIOD_NS);
        check(enable === 1'b0, "EN low in power-down");
        check(trim_held === trim_written, "TRIM_Q steady in power-down");
    endtask

    // Release at a given phase after a rising edge and stay awake
    task automatic wake_at_phase(input real phase_ns, input int periods);
        @(posedge clock);
        #(phase_ns);
        if (last_code >= 0 || wake_bursts > 0) close_wake();
        wake_code = trim_held;
        wake_reported = 0;
        power_down = 1'b0;
        release_time = $realtime;
        $display("release %0.2f ns after a rising edge, TRIM_Q=%b", phase_ns, trim_held);
        repeat (periods) begin
            #(PERIOD_NS * 0.73);
            trim = 3'($urandom(seed));
            #0.1;
            check(trim_held === trim_written, "TRIM_Q holds while awake");
        end
        check(enable === 1'b1, "EN high after wake-up");
    endtask

    real wake_phases_ns [] = '{0.3, 1.0, 2.5, 4.0, 4.9, 5.1, 6.0, 7.5, 9.0, 9.7};
    real sleep_phases_ns [] = '{2.5, 4.9, 5.1, 7.0, 9.7};

    initial begin
        $timeformat(-9, 3, " ns", 0);
        read_fit();
        sleep_time = 0.0;
        release_time = 0.0;
        void'($urandom(seed));

        // Power up asleep
        $display("power-up with PD high");
        #0.5 power_down = 1'b1;
        sleep_time = $realtime;

        // Release at each phase with a new code each time
        foreach (wake_phases_ns[index]) begin
            sleep_and_trim(sleep_phases_ns[index % sleep_phases_ns.size()], 3'(index + 3));
            wake_at_phase(wake_phases_ns[index], 40);
        end

        // End asleep
        sleep_and_trim(sleep_phases_ns[0], 3'b000);
        close_wake();
        #(2 * PERIOD_NS);
        check(enable === 1'b0, "EN low at the end");
        $display("bits = %0d", bits_judged);
        $display("ones = %0d", ones_judged);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
