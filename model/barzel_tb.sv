// Barzel model testbench
`timescale 1fs / 1fs

module barzel_tb;
    logic [127:0] mode;
    real        supply;
    real        sample;
    int         trim_code;
    int         bits;
    int         seed;
    logic       clk;
    logic       data;
    logic       pd;
    logic [2:0] trim;
    real        ant;
    logic       pd_late;
    real        ant_late;
    logic [2:0] cal_pulses;
    real        cal_ant;

    barzel_tx      dut      (.clk(clk), .data(data), .pd(pd), .trim(trim), .ant(ant));
    barzel_tx      dut_late (.clk(clk), .data(data), .pd(pd_late), .trim(trim), .ant(ant_late));
    barzel_driver  cal      (.pulses(cal_pulses), .ant(cal_ant));

    // 100 MHz clock rising at 0
    initial begin
        clk = 1'b1;
        forever #5ns clk = ~clk;
    end

    // Write a table on the sample grid. Times come from the index, so the grid is exact.
    task automatic write_window(input string name, input real start, input real stop, input bit bit_table);
        int file;
        int count;
        real t;
        file = $fopen(name, "w");
        if (file == 0) $fatal(1, "cannot write %s", name);
        if (bit_table) $fdisplay(file, "time clk data pd ant");
        else $fdisplay(file, "time ant");
        count = $rtoi((stop - start) / sample) + 1;
        #((start * 1e15) - $realtime);
        for (int index = 0; index < count; index++) begin
            t = start + index * sample;
            #((t * 1e15) - $realtime);
            if (bit_table)
                $fdisplay(file, "%.9e %.6e %.6e %.6e %.6e", t, clk ? supply : 0.0, data ? supply : 0.0,
                          pd ? supply : 0.0, ant);
            else
                $fdisplay(file, "%.9e %.6e", t, ant);
        end
        $fclose(file);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "mode is not given");
        if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "vdd is not given");
        if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "trim is not given");
        if (!$value$plusargs("sample=%f", sample)) $fatal(1, "sample is not given");
        trim = trim_code[2:0];
        data = 1'b0;
        pd = 1'b1;
        pd_late = 1'b1;
        cal_pulses = 3'b000;

        case (mode)
            // three pulses into the driver alone, as the driver's swing bench
            "driver": begin
                real width, vmax, vmin;
                if (!$value$plusargs("cal_width=%f", width)) $fatal(1, "cal_width is not given");
                vmax = -1.0;
                vmin = 1.0;
                fork
                    for (int pair = 0; pair < 3; pair++) begin
                        #((1e-9 + pair * 250e-12) * 1e15 - $realtime);
                        cal_pulses[pair] = 1'b1;
                        #(width * 1e15);
                        cal_pulses[pair] = 1'b0;
                    end
                    while ($realtime < 3e6) begin
                        #1000;
                        if ($realtime > 0.8e6) begin
                            vmax = cal_ant > vmax ? cal_ant : vmax;
                            vmin = cal_ant < vmin ? cal_ant : vmin;
                        end
                    end
                join
                $display("cal_vpp = %.6e", vmax - vmin);
            end

            // one one in bit 4, launched at 50 ns, window from 48 ns
            "spectrum": begin
                fork
                    begin #20ns pd = 1'b0; end
                    begin #40.3ns data = 1'b1; #10ns data = 1'b0; end
                    write_window("window.dat", 48e-9, 58e-9, 0);
                join
            end

            // ones from the start, released 1 ns before and 0.2 ns after the falling edge at 35 ns
            "wakeup": begin
                data = 1'b1;
                fork
                    begin #34ns pd = 1'b0; end
                    begin #35.2ns pd_late = 1'b0; end
                    begin
                        fork
                            write_window("wake_early.dat", 0.0, 90e-9, 1);
                            begin
                                // mirror the late instance into the same columns
                                int file;
                                real t;
                                file = $fopen("wake_late.dat", "w");
                                $fdisplay(file, "time clk data pd ant");
                                for (int index = 0; index <= $rtoi(90e-9 / sample); index++) begin
                                    t = index * sample;
                                    #((t * 1e15) - $realtime);
                                    $fdisplay(file, "%.9e %.6e %.6e %.6e %.6e", t, clk ? supply : 0.0,
                                              data ? supply : 0.0, pd_late ? supply : 0.0, ant_late);
                                end
                                $fclose(file);
                            end
                        join
                    end
                join
            end

            // seeded PRBS of many bits after release at 20 ns, data changing 0.3 ns after each rising edge
            "prbs": begin
                if (!$value$plusargs("bits=%d", bits)) $fatal(1, "bits is not given");
                if (!$value$plusargs("seed=%d", seed)) $fatal(1, "seed is not given");
                fork
                    begin #20ns pd = 1'b0; end
                    begin
                        logic [6:0] state;
                        state = seed[6:0] == 0 ? 7'h5a : seed[6:0];
                        #40.3ns;
                        for (int index = 0; index < bits; index++) begin
                            data = state[6];
                            state = {state[5:0], state[6] ^ state[5]};
                            #10ns;
                        end
                    end
                    write_window("bits.dat", 30e-9, 50e-9 + bits * 10e-9, 1);
                join
            end

            default: $fatal(1, "unknown mode %0s", mode);
        endcase
        $finish;
    end
endmodule
