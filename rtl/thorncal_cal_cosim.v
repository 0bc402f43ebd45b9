module thorncal_cal_cosim (
  input  [2:0]  din,
  output [12:0] dout
);

  thorncal_cal cal (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .comp_out (din[2]),
    .d        (dout[7:0]),
    .rst      (dout[8]),
    .run      (dout[9]),
    .comp_clk (dout[10]),
    .cal_en   (dout[11]),
    .done     (dout[12])
  );

endmodule
