module thorncal_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp_out,
  output logic [7:0] d,
  output logic       rst,
  output logic       run,
  output logic       comp_clk,
  output logic       cal_en,
  output logic       done
);

  localparam logic [7:0] WAIT_CODE = 8'h55;
  localparam logic [7:0] WAIT_CYCLES = 8'd255;
  localparam logic [7:0] RESET_CYCLES = 8'd1;
  localparam logic [7:0] RAMP_CYCLES = 8'd15;
  localparam logic [7:0] SETTLE_CYCLES = 8'd127;

  typedef enum logic [2:0] {
    WAIT,
    RESET,
    RAMP,
    HOLD,
    COMPARE,
    SETTLE,
    DONE
  } phase_t;

  phase_t     phase, phase_next;
  logic [7:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [7:0] code_next;
  logic [7:0] test_mask;
  logic [7:0] decided;

  // next state
  // the count register holds the cycles left in a phase minus one
  always_comb begin
    test_mask = 8'd1 << bit_index;
    decided = comp_out ? d & ~test_mask : d;

    phase_next = phase;
    count_next = count - 8'd1;
    bit_index_next = bit_index;
    code_next = d;

    case (phase)
      WAIT:
        if (count == 8'd0) begin
          phase_next = RESET;
          count_next = RESET_CYCLES;
          bit_index_next = 3'd7;
          code_next = 8'h80;
        end
      RESET:
        if (count == 8'd0) begin
          phase_next = RAMP;
          count_next = RAMP_CYCLES;
        end
      RAMP:
        if (count == 8'd0) begin
          phase_next = HOLD;
          count_next = 8'd0;
        end
      HOLD: begin
        phase_next = COMPARE;
        count_next = 8'd0;
      end
      COMPARE:
        if (bit_index == 3'd0) begin
          phase_next = SETTLE;
          count_next = SETTLE_CYCLES;
          code_next = decided;
        end else begin
          phase_next = RESET;
          count_next = RESET_CYCLES;
          bit_index_next = bit_index - 3'd1;
          code_next = decided | (test_mask >> 1);
        end
      SETTLE:
        if (count == 8'd0) begin
          phase_next = DONE;
          count_next = 8'd0;
        end
      DONE:
        count_next = 8'd0;
      default: begin
        phase_next = WAIT;
        count_next = WAIT_CYCLES;
        code_next = WAIT_CODE;
      end
    endcase
  end

  // state and registered outputs
  // outputs are decoded from phase_next so that every pin leaves a flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= WAIT;
      count <= WAIT_CYCLES;
      bit_index <= 3'd7;
      d <= WAIT_CODE;
      rst <= 1'b1;
      run <= 1'b0;
      comp_clk <= 1'b0;
      cal_en <= 1'b1;
      done <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      bit_index <= bit_index_next;
      d <= code_next;
      rst <= phase_next == WAIT || phase_next == RESET || phase_next == SETTLE
          || phase_next == DONE;
      run <= phase_next == RAMP;
      comp_clk <= phase_next == COMPARE;
      cal_en <= phase_next != SETTLE && phase_next != DONE;
      done <= phase_next == DONE;
    end
  end

endmodule
