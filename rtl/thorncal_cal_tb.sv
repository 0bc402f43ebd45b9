`timescale 1ns / 1ps

module thorncal_cal_tb;

  localparam int RUN_CYCLES = 780;
  localparam int ABORT_CYCLES = 265;
  localparam int REQUEST_CYCLE = 560;
  localparam int REQUEST_CYCLES = 4;
  localparam logic [7:0] ABORT_TARGET = 8'hAA;

  logic        clk;
  logic        rst_n;
  logic        recal;
  logic [7:0]  target;
  logic [21:0] dout;
  logic        decision;
  logic        comp_out;
  int          trace;
  string       trace_path;

  thorncal_cal_cosim dut (
    .din  ({recal, comp_out, rst_n, clk}),
    .dout (dout)
  );

  // comparator on the ramp half
  // outside the strobe the comparator shows the wrong answer, so a decision
  // taken at any edge other than the one ending the compare cycle spoils the code
  assign decision = dout[15:8] > target;
  assign comp_out = dout[18] ? decision : !decision;

  initial begin
    clk = 1'b0;
    forever #62.5 clk = !clk;
  end

  // each run asks for one background search once the power-up search is done
  task automatic restart(input string kind, input int cycles);
    @(negedge clk);
    #20 rst_n = 1'b0;
    recal = 1'b0;
    #1 $fdisplay(trace, "%s %0d", kind, target);
    $fdisplay(trace, "reset %h", dout);

    @(negedge clk);
    #10 rst_n = 1'b1;
    for (int n = 0; n < cycles; n++) begin
      $fdisplay(trace, "c %h", dout);
      recal = n >= REQUEST_CYCLE && n < REQUEST_CYCLE + REQUEST_CYCLES;
      @(negedge clk);
      #10;
    end
  endtask

  initial begin
    rst_n = 1'b0;
    recal = 1'b0;
    target = ABORT_TARGET;
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace= file given");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot open %s", trace_path);

    // abort mid-ramp first so that the first target also starts from a dirty state
    restart("abort", ABORT_CYCLES);

    for (int t = 0; t < 256; t++) begin
      target = t[7:0];
      restart("target", RUN_CYCLES);
    end

    $fdisplay(trace, "end");
    $fclose(trace);
    $finish;
  end

endmodule
