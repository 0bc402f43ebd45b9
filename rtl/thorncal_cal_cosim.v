module thorncal_cal_cosim (
  input  [3:0]  din,
  output [21:0] dout
);

  thorncal_cal cal (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .comp_out (din[2]),
    .recal    (din[3]),
    .d_out    (dout[7:0]),
    .d_ramp   (dout[15:8]),
    .rst      (dout[16]),
    .run      (dout[17]),
    .comp_clk (dout[18]),
    .cal_en   (dout[19]),
    .done     (dout[20]),
    .busy     (dout[21])
  );

endmodule
