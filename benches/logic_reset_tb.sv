`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int RELEASED_CYCLES = 4;

  logic        clk;
  logic        rst_n;
  logic        comp_out;
  logic [7:0]  d;
  logic        rst;
  logic        run;
  logic        comp_clk;
  logic        cal_en;
  logic        done;
  logic [12:0] outputs;
  logic [12:0] unknown;

  thorncal_cal dut (.*);

  assign outputs = {done, cal_en, comp_clk, run, rst, d};

  task automatic sample();
    for (int n = 0; n < 13; n++)
      if ($isunknown(outputs[n])) unknown[n] = 1'b1;
  endtask

  // comparator input walks through every value each half cycle
  task automatic half_cycle(input logic level);
    clk = level;
    #10 comp_out = 1'bx;
    #10 comp_out = 1'b1;
    #10 comp_out = 1'bz;
    #10 comp_out = 1'b0;
    #10 comp_out = 1'bx;
    sample();
    #12.5;
  endtask

  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    comp_out = 1'bx;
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
    repeat (RELEASED_CYCLES) begin
      half_cycle(1'b1);
      half_cycle(1'b0);
    end

    $display("unknown outputs (done cal_en comp_clk run rst d): %b", unknown);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
