// d_cosim wrapper with one vector each way, since vlnggen reorders single-bit ports

`timescale 1ns / 1ps

module wakeup_cosim (
    input  wire [2:0] din,
    output wire [1:0] dout
);

    wakeup sequencer (
        .clk  (din[0]),
        .pd   (din[1]),
        .por  (din[2]),
        .rst  (dout[0]),
        .ready(dout[1])
    );

endmodule
