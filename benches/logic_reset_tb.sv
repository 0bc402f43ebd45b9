`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int RELEASED_CYCLES = 4;

  logic        clk;
  logic        rst_n;
  logic        comp_out;
  logic        recal;
  logic [7:0]  d_out;
  logic [7:0]  d_ramp;
  logic        rst;
  logic        run;
  logic        comp_clk;
  logic        cal_en;
  logic        done;
  logic        busy;
  logic [21:0] outputs;
  logic [21:0] unknown;

  thorncal_cal dut (.*);

  assign outputs = {busy, done, cal_en, comp_clk, run, rst, d_ramp, d_out};

  task automatic sample();
    for (int n = 0; n < 22; n++)
      if ($isunknown(outputs[n])) unknown[n] = 1'b1;
  endtask

  // comparator input walks through every value each half cycle, and recal too
  // while rst_n is low
  task automatic half_cycle(input logic level);
    clk = level;
    #10 comp_out = 1'bx;
    walk(1'bz);
    #10 comp_out = 1'b1;
    walk(1'b1);
    #10 comp_out = 1'bz;
    walk(1'b0);
    #10 comp_out = 1'b0;
    walk(1'bx);
    #10 comp_out = 1'bx;
    sample();
    #12.5;
  endtask

  task automatic walk(input logic level);
    if (rst_n !== 1'b1) recal = level;
  endtask

  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    comp_out = 1'bx;
    recal = 1'bx;
    unknown = '0;

    // asynchronous reset while the clock is unknown
    #10 rst_n = 1'b0;
    #1 sample();

    repeat (RESET_CYCLES) begin
      half_cycle(1'b0);
      half_cycle(1'b1);
    end

    // released with the comparator still unknown, as in the wait phase
    half_cycle(1'b0);
    rst_n = 1'b1;
    recal = 1'b0;
    repeat (RELEASED_CYCLES) begin
      half_cycle(1'b1);
      half_cycle(1'b0);
    end

    $display("unknown outputs (busy done cal_en comp_clk run rst d_ramp d_out): %b", unknown);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
