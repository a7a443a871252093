// Controller testbench

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD_NS = 10.0;

    logic       clock = 1'b0;
    logic       power_down;
    logic [2:0] trim = 3'b000;
    logic       enable;
    logic [2:0] trim_held;

    int         failures = 0;
    int         checks = 0;
    int         falling_edges = 0;
    int         seed = 7;
    realtime    release_time;
    realtime    sleep_time;
    logic [2:0] trim_written;

    ctrl dut (
        .CLK    (clock),
        .PD     (power_down),
        .TRIM   (trim),
        .EN     (enable),
        .TRIM_Q (trim_held)
    );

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

    // Count falling clock edges since release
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
    always @(dut.clock_gated or dut.stage1 or dut.stage2 or enable) begin
        if (power_down === 1'b1 && $realtime > sleep_time)
            check(1'b0, "clocked node toggled in power-down");
    end

    // Sleep with a new trim code
    task automatic sleep_and_trim(input logic [2:0] code);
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

    real phases_ns [] = '{0.3, 1.0, 2.5, 4.0, 4.9, 5.1, 6.0, 7.5, 9.0, 9.7};

    initial begin
        $timeformat(-9, 2, " ns", 0);
        sleep_time = 0.0;
        release_time = 0.0;
        void'($urandom(seed));

        // Power up asleep
        $display("power-up with PD high");
        #0.5 power_down = 1'b1;
        sleep_time = $realtime;

        // Release at each phase with a new code each time
        foreach (phases_ns[index]) begin
            sleep_and_trim(3'(index + 3));
            wake_at_phase(phases_ns[index], 6);
        end

        // Bursts at ANT
        // The model of the macro is not in this bench yet, so only the controller is checked here.

        // End asleep
        power_down = 1'b1;
        sleep_time = $realtime;
        #(2 * PERIOD_NS);
        check(enable === 1'b0, "EN low at the end");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
