module thorncal_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp_out,
  input  logic       recal,
  output logic [7:0] d_out,
  output logic [7:0] d_ramp,
  output logic       rst,
  output logic       run,
  output logic       comp_clk,
  output logic       cal_en,
  output logic       done,
  output logic       busy
);

  localparam logic [7:0] WAIT_CODE = 8'h55;
  localparam int WAIT_CYCLES = 256;
  localparam int RESET_CYCLES = 2;
  localparam int RAMP_CYCLES = 16;
  localparam int SETTLE_CYCLES = 16;
  localparam int BG_WAIT_CYCLES = 8;
  localparam int RELEASE_CYCLES = 2;
  localparam logic [7:0] WINDOW = 8'd12;
  localparam logic [7:0] AGREEMENT = 8'd1;

  typedef enum logic [3:0] {
    WAIT,
    RESET,
    RAMP,
    HOLD,
    COMPARE,
    SETTLE,
    IDLE,
    WAKE,
    RELEASE
  } phase_t;

  phase_t     phase, phase_next;
  logic [7:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [7:0] out_next;
  logic [7:0] ramp_next;
  logic [7:0] first, first_next;
  logic       second, second_next;
  logic [1:0] recal_sync;
  logic       armed;
  logic       take;
  logic [7:0] test_mask;
  logic [7:0] decided;
  logic [7:0] step_from_out;
  logic [7:0] step_from_first;

  // request
  assign take = recal_sync[1] && armed && done && !busy;

  // next state
  // the count register holds the cycles left in a phase minus one
  always_comb begin
    test_mask = 8'd1 << bit_index;
    decided = comp_out ? d_ramp & ~test_mask : d_ramp;
    step_from_out = decided > d_out ? decided - d_out : d_out - decided;
    step_from_first = decided > first ? decided - first : first - decided;

    phase_next = phase;
    count_next = count - 8'd1;
    bit_index_next = bit_index;
    out_next = d_out;
    ramp_next = d_ramp;
    first_next = first;
    second_next = second;

    case (phase)
      WAIT:
        if (count == 8'd0) begin
          phase_next = RESET;
          count_next = 8'(RESET_CYCLES - 1);
          bit_index_next = 3'd7;
          ramp_next = 8'h80;
        end
      RESET:
        if (count == 8'd0) begin
          phase_next = RAMP;
          count_next = 8'(RAMP_CYCLES - 1);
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
        if (bit_index != 3'd0) begin
          phase_next = RESET;
          count_next = 8'(RESET_CYCLES - 1);
          bit_index_next = bit_index - 3'd1;
          ramp_next = decided | (test_mask >> 1);
        end else if (!done) begin
          phase_next = SETTLE;
          count_next = 8'(SETTLE_CYCLES - 1);
          out_next = decided;
          ramp_next = decided;
        end else if (!second && step_from_out > WINDOW) begin
          phase_next = RESET;
          count_next = 8'(RESET_CYCLES - 1);
          bit_index_next = 3'd7;
          ramp_next = 8'h80;
          first_next = decided;
          second_next = 1'b1;
        end else begin
          // a second search moves d_out only when it confirms the first
          phase_next = RELEASE;
          count_next = 8'(RELEASE_CYCLES - 1);
          second_next = 1'b0;
          if (!second || step_from_first <= AGREEMENT) begin
            out_next = decided;
            ramp_next = decided;
          end else begin
            ramp_next = d_out;
          end
        end
      SETTLE:
        if (count == 8'd0) begin
          phase_next = IDLE;
          count_next = 8'd0;
        end
      IDLE: begin
        count_next = 8'd0;
        if (take) begin
          phase_next = WAKE;
          count_next = 8'(BG_WAIT_CYCLES - 1);
        end
      end
      WAKE:
        if (count == 8'd0) begin
          phase_next = RESET;
          count_next = 8'(RESET_CYCLES - 1);
          bit_index_next = 3'd7;
          ramp_next = 8'h80;
        end
      RELEASE:
        if (count == 8'd0) begin
          phase_next = IDLE;
          count_next = 8'd0;
        end
      default: begin
        phase_next = WAIT;
        count_next = 8'(WAIT_CYCLES - 1);
        out_next = WAIT_CODE;
        ramp_next = WAIT_CODE;
        second_next = 1'b0;
      end
    endcase
  end

  // request synchroniser
  // armed is cleared by a taken request and set again once recal is seen low
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      recal_sync <= 2'b00;
      armed <= 1'b1;
    end else begin
      recal_sync <= {recal_sync[0], recal};
      if (take) armed <= 1'b0;
      else if (!recal_sync[1]) armed <= 1'b1;
    end
  end

  // state and registered outputs
  // outputs are decoded from phase_next so that every pin leaves a flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= WAIT;
      count <= 8'(WAIT_CYCLES - 1);
      bit_index <= 3'd7;
      first <= WAIT_CODE;
      second <= 1'b0;
      d_out <= WAIT_CODE;
      d_ramp <= WAIT_CODE;
      busy <= 1'b1;
      rst <= 1'b1;
      run <= 1'b0;
      comp_clk <= 1'b0;
      cal_en <= 1'b1;
      done <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      bit_index <= bit_index_next;
      first <= first_next;
      second <= second_next;
      d_out <= out_next;
      d_ramp <= ramp_next;
      busy <= phase_next != IDLE;
      rst <= phase_next == WAIT || phase_next == RESET || phase_next == SETTLE
          || phase_next == IDLE || phase_next == WAKE || phase_next == RELEASE;
      run <= phase_next == RAMP;
      comp_clk <= phase_next == COMPARE;
      cal_en <= phase_next != SETTLE && phase_next != IDLE && phase_next != RELEASE;
      done <= done || phase_next == IDLE;
    end
  end

endmodule
