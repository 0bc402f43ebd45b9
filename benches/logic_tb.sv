`timescale 1ns / 1ps

module logic_tb;

  logic       clk;
  logic       rst_n;
  logic       comp_out;
  logic [7:0] d;
  logic       rst;
  logic       run;
  logic       comp_clk;
  logic       cal_en;
  logic       done;

  int    thresholds [8];
  int    index;
  int    cycles;
  int    step;
  int    code;
  int    vectors;
  int    trace;
  int    fields;
  string vector_path;
  string trace_path;

  thorncal_cal dut (.*);

  initial begin
    clk = 1'b0;
    forever #62.5 clk = !clk;
  end

  // reset
  // rst_n falls in the low half of the clock and the outputs are sampled before
  // any edge, so the sample shows the asynchronous reset alone
  task automatic restart();
    #10 rst_n = 1'b0;
    comp_out = 1'bx;
    #1 $fdisplay(trace, "reset %h", {done, cal_en, comp_clk, run, rst, d});

    @(negedge clk);
    #10 rst_n = 1'b1;
    step = 0;
  endtask

  // one clock cycle
  // the comparator answers only while comp_clk is high and is unknown at every
  // other edge, so a decision taken at the wrong edge leaves an unknown code
  task automatic cycle();
    $fdisplay(trace, "c %h", {done, cal_en, comp_clk, run, rst, d});
    code = d;
    if (comp_clk === 1'b1 && step < 8) begin
      comp_out = code > thresholds[step];
      step++;
    end else begin
      comp_out = 1'bx;
    end

    @(negedge clk);
    #10;
  endtask

  initial begin
    rst_n = 1'b0;
    comp_out = 1'bx;
    if (!$value$plusargs("vectors=%s", vector_path)) $fatal(1, "no +vectors= file given");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace= file given");
    vectors = $fopen(vector_path, "r");
    if (vectors == 0) $fatal(1, "cannot open %s", vector_path);
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot open %s", trace_path);

    // every task starts and ends 10 ns after a falling clock edge
    @(negedge clk);
    #10;
    forever begin
      fields = $fscanf(vectors, "%d %d %d %d %d %d %d %d %d %d\n", index, cycles,
                       thresholds[0], thresholds[1], thresholds[2], thresholds[3],
                       thresholds[4], thresholds[5], thresholds[6], thresholds[7]);
      if (fields != 10) break;
      $fdisplay(trace, "case %0d", index);
      restart();
      repeat (cycles) cycle();
    end
    if (!$feof(vectors)) $fatal(1, "%s: unreadable line", vector_path);

    $fdisplay(trace, "end");
    $fclose(trace);
    $finish;
  end

endmodule
