`timescale 1ns/1ps

// Calibration controller for the ESCAL pad. After reset it enables the
// replicas, waits for them and VREF to settle, and runs a successive-
// approximation search on the pull-down code, then on the pull-up code against
// the calibrated pull-down copy. Each bit takes two cycles. The trial is set on
// one rising edge, the comparator evaluates on the next, and the result is
// sampled on the falling edge after it and acted on at the following rising edge.
module escal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp_hi,
  output logic       cal_en,
  output logic       sel_pu,
  output logic       done,
  output logic [4:0] pd_try,
  output logic [4:0] pu_try,
  output logic [4:0] pd_code,
  output logic [4:0] pu_code
);

  // Wait lengths, counted down to zero
  localparam logic [1:0] POWER_UP_WAIT = 2'd3;
  localparam logic [1:0] SWITCH_WAIT   = 2'd1;

  typedef enum logic [2:0] {
    START,
    POWER_UP,
    SEARCH_PD,
    SWITCH,
    SEARCH_PU,
    FINISH,
    IDLE
  } state_t;

  state_t     state;
  logic [1:0] wait_count;
  logic [2:0] bit_index;
  logic       decide;
  logic       cmp_sample;
  logic [4:0] trial_bit;
  logic [4:0] pd_result;
  logic [4:0] pu_result;

  // Comparator sample
  // The SR latch changes shortly after the rising edge, so we take it on the
  // falling edge, half a cycle clear of the transition.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      cmp_sample <= 1'b0;
    else
      cmp_sample <= cmp_hi;
  end

  // Bit decisions
  // A PD bit stays while ZQ is above VREF and a PU bit while MID is below it,
  // because in both cases the replica is still too weak. The next lower bit
  // is set in the same step.
  assign trial_bit = 5'b00001 << bit_index;
  assign pd_result = (pd_try & ~trial_bit) | (cmp_sample ? trial_bit : 5'b0) | (trial_bit >> 1);
  assign pu_result = (pu_try & ~trial_bit) | (cmp_sample ? 5'b0 : trial_bit) | (trial_bit >> 1);

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= START;
      wait_count <= '0;
      bit_index  <= '0;
      decide     <= 1'b0;
      cal_en     <= 1'b0;
      sel_pu     <= 1'b0;
      done       <= 1'b0;
      pd_try     <= '0;
      pu_try     <= '0;
      pd_code    <= '0;
      pu_code    <= '0;
    end else begin
      case (state)
        START: begin
          cal_en     <= 1'b1;
          wait_count <= POWER_UP_WAIT;
          state      <= POWER_UP;
        end

        POWER_UP: begin
          if (wait_count != 2'd0) begin
            wait_count <= wait_count - 2'd1;
          end else begin
            pd_try    <= 5'b10000;
            bit_index <= 3'd4;
            decide    <= 1'b0;
            state     <= SEARCH_PD;
          end
        end

        SEARCH_PD: begin
          decide <= !decide;
          if (decide) begin
            if (bit_index != 3'd0) begin
              pd_try    <= pd_result;
              bit_index <= bit_index - 3'd1;
            end else begin
              // PD replica off, the copy under MID takes the code
              pd_try     <= '0;
              pd_code    <= pd_result;
              sel_pu     <= 1'b1;
              wait_count <= SWITCH_WAIT;
              state      <= SWITCH;
            end
          end
        end

        SWITCH: begin
          if (wait_count != 2'd0) begin
            wait_count <= wait_count - 2'd1;
          end else begin
            pu_try    <= 5'b10000;
            bit_index <= 3'd4;
            decide    <= 1'b0;
            state     <= SEARCH_PU;
          end
        end

        SEARCH_PU: begin
          decide <= !decide;
          if (decide) begin
            pu_try <= pu_result;
            if (bit_index != 3'd0)
              bit_index <= bit_index - 3'd1;
            else
              state <= FINISH;
          end
        end

        // pu_code and done rise on the same edge
        FINISH: begin
          pu_code <= pu_try;
          pu_try  <= '0;
          cal_en  <= 1'b0;
          sel_pu  <= 1'b0;
          done    <= 1'b1;
          state   <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
