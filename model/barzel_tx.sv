// Barzel transmitter model
`timescale 1fs / 1fs

module barzel_tx (
    input  logic       clk,
    input  logic       data,
    input  logic       pd,
    input  logic [2:0] trim,
    output real        ant
);
    logic       enable;
    logic       sleep;
    logic [2:0] trim_held;
    real        current;
    logic       launch;
    logic [6:0] taps;
    logic [2:0] pulses;

    ctrl                 controller (.CLK(clk), .PD(pd), .TRIM(trim), .EN(enable), .SLEEP(sleep),
                                     .TRIM_Q(trim_held));
    barzel_bias          bias       (.sleep(sleep), .trim(trim_held), .current(current));
    barzel_launcher      launcher   (.clk(clk), .data(data), .enable(enable), .sleep(sleep), .launch(launch));
    barzel_delay_line    line       (.current(current), .launch(launch), .taps(taps));
    barzel_edge_combiner combiner   (.taps(taps), .pulses(pulses));
    barzel_driver        driver     (.pulses(pulses), .ant(ant));
endmodule
