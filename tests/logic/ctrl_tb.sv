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
    logic       sleep;
    logic [2:0] trim_held;

    int         failures = 0;
    int         checks = 0;
    int         falling_edges = 0;
    int         entry_edges = 0;
    bit         woken = 0;
    bit         entered_awake = 0;
    bit         sleep_steady = 0;
    int         seed = 7;
    realtime    release_time;
    realtime    entry_time;
    logic [2:0] trim_written;

    barzel_tx dut (
        .clk  (clock),
        .data (data),
        .pd   (power_down),
        .trim (trim),
        .ant  (antenna)
    );

    assign enable = dut.controller.EN;
    assign sleep = dut.controller.SLEEP;
    assign trim_held = dut.controller.TRIM_Q;

    always #(PERIOD_NS / 2) clock = ~clock;

    // Record one check
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0t: %s (PD=%b EN=%b SLEEP=%b TRIM=%b TRIM_Q=%b)",
                     $realtime, what, power_down, enable, sleep, trim, trim_held);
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

    // Count falling clock edges since release or entry and check EN and SLEEP
    // Entry is judged only from an awake macro, because at power-up the flip-flops start
    // unknown and SLEEP may rise one edge sooner.
    always @(negedge clock) begin
        if (power_down !== 1'b0) begin
            falling_edges = 0;
            entry_edges++;
            // SLEEP rises about 2 ns after its edge, so both are judged late in the low half
            #4.0;
            if (entered_awake) begin
                check(enable === 1'b0, $sformatf("EN after falling edge %0d of entry", entry_edges));
                check(sleep === (entry_edges >= 2), $sformatf("SLEEP after falling edge %0d of entry", entry_edges));
            end
        end else begin
            entry_edges = 0;
            falling_edges++;
            #0.1;
            check(enable === (falling_edges >= 2),
                  $sformatf("EN after falling edge %0d of release", falling_edges));
            check(sleep === 1'b0, "SLEEP low while PD is low");
            if (falling_edges == 2)
                check(($realtime - release_time) > PERIOD_NS && ($realtime - release_time) <= 2 * PERIOD_NS + 0.1,
                      "EN rises between one and two periods after release");
        end
    end

    // SLEEP must rise while CLK is low, so that the clock gate cannot glitch
    always @(posedge sleep) begin
        check(clock === 1'b0, "SLEEP rises while CLK is low");
        #0.05 sleep_steady = sleep === 1'b1;
    end

    always @(negedge sleep) sleep_steady = 0;

    // Catch any clocked toggle in sleep
    // The instant SLEEP rises is left out, because the reset acts then.
    always @(dut.controller.clock_gated or dut.controller.stage1 or dut.controller.stage2 or enable or sleep) begin
        if (sleep === 1'b1 && sleep_steady)
            check(1'b0, "clocked node toggled in sleep");
    end

    // The trim latches may open only in sleep
    always @(trim_held) begin
        if (woken && sleep !== 1'b1)
            check(1'b0, "TRIM_Q changed outside sleep");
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
    bit      launch_allowed = 0;
    int      launch_entry_edges = 0;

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
    int         entry_ones = 0;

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
    // The launcher samples at the third falling edge after release and later, and still at the
    // first falling edge after PD rises, where EN drops only after it was sampled.
    always @(clock) begin
        judge_window(window_wanted, window_context, window_start);
        window_count = 0;
        window_start = $realtime;
        window_wanted = 0;
        window_edge = sample_edges;
        if (clock === 1'b0) begin
            // The launcher samples DATA and EN here
            sample_edges++;
            if (power_down !== 1'b0) launch_entry_edges++;
            else launch_entry_edges = 0;
            launch_allowed = woken && sample_edges >= LAUNCH_EDGE && launch_entry_edges <= 1;
            pending_one = launch_allowed && data === 1'b1;
            window_context = "in the low half of CLK";
        end else if (launch_allowed) begin
            window_wanted = pending_one ? CYCLES_PER_ONE : 0;
            window_context = pending_one ? "for a one" : "for a zero";
            bits_judged++;
            if (pending_one) ones_judged++;
            if (power_down !== 1'b0) begin
                window_context = {window_context, " sampled after PD rose"};
                if (pending_one) entry_ones++;
            end
        end else if (power_down !== 1'b0) begin
            window_context = "in power-down";
        end else begin
            window_context = "before the first launch allowed after release";
        end
        if (clock === 1'b1) begin
            pending_one = 0;
            launch_allowed = 0;
        end
    end

    // Enter sleep at a phase and write a new trim code just after PD rises
    // The latches must hold the old code until SLEEP rises, so a burst still to come keeps the
    // half period of its wake.
    task automatic sleep_and_trim(input real phase_ns, input logic [2:0] code);
        @(posedge clock);
        #(phase_ns);
        entered_awake = enable === 1'b1;
        entry_edges = 0;
        power_down = 1'b1;
        entry_time = $realtime;
        #0.2;
        trim = code;
        #0.1;
        check(trim_held === trim_written, "TRIM_Q holds the old code just after PD rises");
        check(sleep === 1'b0, "SLEEP low just after PD rises");
        #(3 * PERIOD_NS - 0.3);
        check(sleep === 1'b1, "SLEEP high three periods after PD rises");
        check(trim_held === code, "TRIM_Q follows TRIM in sleep");
        trim_written = code;
        #(2 * PERIOD_NS);
        check(enable === 1'b0, "EN low in sleep");
        check(trim_held === trim_written, "TRIM_Q steady in sleep");
    endtask

    // Release at a given phase after a rising edge and stay awake
    task automatic wake_at_phase(input real phase_ns, input int periods);
        @(posedge clock);
        #(phase_ns);
        if (last_code >= 0 || wake_bursts > 0) close_wake();
        wake_code = trim_held;
        wake_reported = 0;
        sample_edges = 0;
        entered_awake = 0;
        power_down = 1'b0;
        release_time = $realtime;
        woken = 1;
        #0.001;
        check(sleep === 1'b0, "SLEEP falls at once when PD falls");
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
    real sleep_phases_ns [] = '{0.3, 0.7, 1.2, 2.5, 4.0, 4.9, 5.1, 7.0, 9.0, 9.7};

    initial begin
        $timeformat(-9, 3, " ns", 0);
        read_fit();
        entry_time = 0.0;
        release_time = 0.0;
        void'($urandom(seed));

        // Power up asleep with the clock running for three periods
        $display("power-up with PD high");
        trim = 3'd3;
        #0.5 power_down = 1'b1;
        #(3 * PERIOD_NS);
        check(sleep === 1'b1, "SLEEP high three periods after power-up");
        check(enable === 1'b0, "EN low three periods after power-up");
        check(trim_held === trim, "TRIM_Q takes TRIM three periods after power-up");
        trim_written = trim;

        // Release at each phase, and enter sleep again at each phase with a new code
        foreach (wake_phases_ns[index]) begin
            wake_at_phase(wake_phases_ns[index], 40);
            sleep_and_trim(sleep_phases_ns[(index + 3) % sleep_phases_ns.size()], 3'(index + 4));
        end
        close_wake();
        #(2 * PERIOD_NS);
        check(enable === 1'b0, "EN low at the end");
        $display("bits = %0d", bits_judged);
        $display("ones = %0d", ones_judged);
        $display("entry_ones = %0d", entry_ones);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
