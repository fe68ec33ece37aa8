`timescale 1ns / 1ps

// ctrl behind one input and one output vector, because vlnggen orders d_cosim ports by vector
module ctrl_cosim (
    input  wire [5:0] pins,
    output wire [9:0] outs
);

  // pins = {sel[2:0], en, rst_n, clk}, outs = {ready, enable, ch[7:0]}
  ctrl core (
      .clk(pins[0]),
      .rst_n(pins[1]),
      .en(pins[2]),
      .sel(pins[5:3]),
      .ch(outs[7:0]),
      .enable(outs[8]),
      .ready(outs[9])
  );

endmodule
