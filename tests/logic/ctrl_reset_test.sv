// Controller reset test

`timescale 1ns / 1ps

module ctrl_reset_test;

    localparam real PERIOD_NS = 10.0;

    logic       clock = 1'b0;
    logic       power_down;
    logic [2:0] trim = 3'b101;
    logic       enable;
    logic       sleep;
    logic [2:0] trim_held;
    int         unknowns = 0;
    int         samples = 0;

    ctrl dut (
        .CLK    (clock),
        .PD     (power_down),
        .TRIM   (trim),
        .EN     (enable),
        .SLEEP  (sleep),
        .TRIM_Q (trim_held)
    );

    always #(PERIOD_NS / 2) clock = ~clock;

    // Count unknown outputs at one instant
    task automatic sample(input string phase);
        samples++;
        // Icarus misreads $isunknown on a concatenation, so reduce the bits instead
        if ((^{enable, sleep, trim_held}) === 1'bx) begin
            unknowns++;
            $display("unknown output in %s at %0t: EN=%b SLEEP=%b TRIM_Q=%b", phase, $time, enable, sleep,
                     trim_held);
        end
    endtask

    initial begin
        // Power up asleep and run the clock for the three periods that reset the controller
        // PD is unknown until the supply is up, so the reset sees a rising edge as on silicon.
        // The flip-flops start unknown and only the clock clears them, so nothing is sampled
        // before those periods end.
        $timeformat(-9, 1, " ns", 0);
        #0.5 power_down = 1'b1;
        #(3 * PERIOD_NS);
        $display("power-up with PD high for three clock periods");
        repeat (4) begin
            #7 sample("power-down");
        end

        // Release and run
        power_down = 1'b0;
        $display("PD released at %0t", $time);
        repeat (8) begin
            #3 sample("wake-up");
        end

        // Sleep again, through the entry and into sleep
        power_down = 1'b1;
        $display("PD raised at %0t", $time);
        repeat (8) begin
            #4 sample("power-down entry");
        end

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
