`timescale 1ns / 1ps

module logic_tb;

  localparam int MAX_STEPS = 64;
  localparam int MAX_EVENTS = 16;
  localparam int UNCHANGED = -1;
  localparam int HANDSHAKE = 2;

  logic        clk;
  logic        running;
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

  int    thresholds [MAX_STEPS];
  int    event_cycle [MAX_EVENTS];
  int    event_recal [MAX_EVENTS];
  int    event_stop [MAX_EVENTS];
  int    index;
  int    cycles;
  int    initial_recal;
  int    steps;
  int    events;
  int    next_event;
  int    step;
  int    code;
  int    handshake;
  int    handshake_stop;
  int    vectors;
  int    trace;
  string vector_path;
  string trace_path;

  thorncal_cal dut (.*);

  assign outputs = {busy, done, cal_en, comp_clk, run, rst, d_ramp, d_out};

  // clock
  // clearing running holds clk low from its next edge on
  initial begin
    clk = 1'b0;
    running = 1'b1;
    forever begin
      #62.5;
      if (running || clk) clk = !clk;
    end
  end

  task automatic read_value(output int value);
    if ($fscanf(vectors, "%d", value) != 1) $fatal(1, "%s: case %0d is cut short", vector_path, index);
  endtask

  task automatic read_case();
    int value;
    read_value(cycles);
    read_value(initial_recal);
    read_value(steps);
    if (steps > MAX_STEPS) $fatal(1, "case %0d: %0d steps, at most %0d", index, steps, MAX_STEPS);
    for (int n = 0; n < steps; n++) begin
      read_value(value);
      thresholds[n] = value;
    end
    read_value(events);
    if (events > MAX_EVENTS) $fatal(1, "case %0d: %0d events, at most %0d", index, events, MAX_EVENTS);
    for (int n = 0; n < events; n++) begin
      read_value(value);
      event_cycle[n] = value;
      read_value(value);
      event_recal[n] = value;
      read_value(value);
      event_stop[n] = value;
    end
  endtask

  // clock stop
  // the task starts 10 ns after a falling edge and returns at the same phase
  task automatic stop_clock(input int periods, input int level);
    running = 1'b0;
    #(periods * 62.5);
    if (level != UNCHANGED) recal = level != 0;
    #(periods * 62.5);
    running = 1'b1;
  endtask

  // reset
  // rst_n falls in the low half of the clock and the outputs are sampled before
  // any edge, so the sample shows the asynchronous reset alone
  task automatic restart();
    recal = initial_recal != 0;
    #10 rst_n = 1'b0;
    comp_out = 1'bx;
    #1 $fdisplay(trace, "reset %h", outputs);

    @(negedge clk);
    #10 rst_n = 1'b1;
    step = 0;
    next_event = 0;
    handshake = 0;
  endtask

  // one clock cycle
  // the comparator answers only while comp_clk is high and is unknown at every
  // other edge, so a decision taken at the wrong edge leaves an unknown code
  task automatic cycle(input int number);
    $fdisplay(trace, "c %h", outputs);
    code = d_ramp;
    if (comp_clk === 1'b1 && step < steps) begin
      comp_out = code > thresholds[step];
      step++;
    end else begin
      comp_out = 1'bx;
    end

    // system handshake: lower recal once busy is high, stop the clock once it is low again
    if (handshake == 1 && busy === 1'b1) begin
      recal = 1'b0;
      handshake = 2;
    end else if (handshake == 2 && busy === 1'b0) begin
      running = 1'b0;
      #(handshake_stop * 125.0);
      $fdisplay(trace, "held %h", outputs);
      running = 1'b1;
      handshake = 0;
    end

    while (next_event < events && event_cycle[next_event] == number) begin
      if (event_recal[next_event] == HANDSHAKE) begin
        recal = 1'b1;
        handshake = 1;
        handshake_stop = event_stop[next_event];
      end else if (event_stop[next_event] > 0) begin
        stop_clock(event_stop[next_event], event_recal[next_event]);
      end else if (event_recal[next_event] != UNCHANGED) begin
        recal = event_recal[next_event] != 0;
      end
      next_event++;
    end

    @(negedge clk);
    #10;
  endtask

  initial begin
    rst_n = 1'b0;
    comp_out = 1'bx;
    recal = 1'b0;
    if (!$value$plusargs("vectors=%s", vector_path)) $fatal(1, "no +vectors= file given");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace= file given");
    vectors = $fopen(vector_path, "r");
    if (vectors == 0) $fatal(1, "cannot open %s", vector_path);
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot open %s", trace_path);

    // every task starts and ends 10 ns after a falling clock edge
    @(negedge clk);
    #10;
    while ($fscanf(vectors, "%d", index) == 1) begin
      read_case();
      $fdisplay(trace, "case %0d", index);
      restart();
      for (int n = 0; n < cycles; n++) cycle(n);
    end
    if (!$feof(vectors)) $fatal(1, "%s: unreadable line", vector_path);

    $fdisplay(trace, "end");
    $fclose(trace);
    $finish;
  end

endmodule
