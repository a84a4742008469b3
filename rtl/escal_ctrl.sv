`timescale 1ns/1ps

// Calibration controller for the ESCAL pad. After reset it enables the
// replicas, waits for them and VREF to settle, and runs a successive-
// approximation search on the pull-down code, then on the pull-up code against
// the calibrated pull-down copy, and loads both live codes with done. A rising
// edge on cal_req runs both searches again into shadow codes while the live
// codes keep driving, and both live codes take the new values together once
// the synchronised oe has been low on IDLE_EDGES rising edges in a row. Each
// bit takes two cycles: the trial is set on one rising edge, the comparator
// evaluates on the next, and its result is taken on the rising edge after that.
module escal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp_hi,
  input  logic       cal_req,
  input  logic       oe,
  output logic       cal_en,
  output logic       sel_pu,
  output logic       done,
  output logic [4:0] pd_try,
  output logic [4:0] pu_try,
  output logic [4:0] pd_copy,
  output logic [4:0] pd_code,
  output logic [4:0] pu_code
);

  // Wait lengths, counted down to zero
  localparam logic [1:0] POWER_UP_WAIT = 2'd3;
  localparam logic [1:0] SWITCH_WAIT   = 2'd1;

  // Synchronised oe samples, all low, that a recalibrated load needs
  localparam logic [1:0] IDLE_EDGES = 2'd3;

  typedef enum logic [2:0] {
    START,
    POWER_UP,
    SEARCH_PD,
    SWITCH,
    SEARCH_PU,
    FINISH,
    LOAD,
    IDLE
  } state_t;

  state_t     state;
  logic [1:0] wait_count;
  logic [2:0] bit_index;
  logic       decide;
  logic [4:0] trial_bit;
  logic [4:0] pd_result;
  logic [4:0] pu_result;
  logic [4:0] pu_shadow;
  logic       recal;
  logic       request_pending;

  // Reset synchroniser
  // Assertion stays asynchronous, release waits two rising edges, so no flop
  // leaves reset on an edge of its own.
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // Request synchroniser and edge
  logic [2:0] request_sync;
  logic       request_edge;

  // Cleared to ones, so that CAL_REQ held high through a reset is no request
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      request_sync <= 3'b111;
    else
      request_sync <= {request_sync[1:0], cal_req};
  end

  assign request_edge = request_sync[1] && !request_sync[2];

  // Bus idle
  // oe comes from the memory controller's clock, so it passes two flops
  // before it is counted. A waiting load lands on the fifth rising edge after
  // oe falls: with the drivers off when oe stays low six cycles or more,
  // never when it stays low less than two. oe_sync lags oe by up to two
  // edges, so a search that ends within two edges after oe rises, after
  // four idle cycles or more, still loads while the pad drives.
  logic [1:0] oe_sync;
  logic [1:0] idle_count;
  logic       bus_idle;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      oe_sync <= 2'b11;
    else
      oe_sync <= {oe_sync[0], oe};
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      idle_count <= '0;
    else if (oe_sync[1])
      idle_count <= '0;
    else if (idle_count != IDLE_EDGES)
      idle_count <= idle_count + 2'd1;
  end

  assign bus_idle = !oe_sync[1] && idle_count >= IDLE_EDGES - 2'd1;

  // Bit decisions
  // A PD bit stays while ZQ is above VREF and a PU bit while MID is below it,
  // because in both cases the replica is still too weak. The next lower bit
  // is set in the same step.
  // cmp_hi is taken a whole cycle after the gated clock edge that started
  // the decision, since the latch may take 4.5 ns and the gate adds its own
  // delay. The comparator decides again from this same edge, but takes at
  // least 1.3 ns to change its output.
  assign trial_bit = 5'b00001 << bit_index;
  assign pd_result = (pd_try & ~trial_bit) | (cmp_hi ? trial_bit : 5'b0) | (trial_bit >> 1);
  assign pu_result = (pu_try & ~trial_bit) | (cmp_hi ? 5'b0 : trial_bit) | (trial_bit >> 1);

  // Sequence
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state           <= START;
      wait_count      <= '0;
      bit_index       <= '0;
      decide          <= 1'b0;
      cal_en          <= 1'b0;
      sel_pu          <= 1'b0;
      done            <= 1'b0;
      recal           <= 1'b0;
      request_pending <= 1'b0;
      pd_try          <= '0;
      pu_try          <= '0;
      pd_copy         <= '0;
      pu_shadow       <= '0;
    end else begin
      // A request during a search is kept and served after it
      if (request_edge)
        request_pending <= 1'b1;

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
              pd_copy    <= pd_result;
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

        // After power-up, done rises with the codes, whatever oe does
        FINISH: begin
          pu_try    <= '0;
          cal_en    <= 1'b0;
          sel_pu    <= 1'b0;
          pu_shadow <= pu_try;
          done      <= 1'b1;
          if (recal)
            state <= LOAD;
          else
            state <= IDLE;
        end

        LOAD: begin
          if (bus_idle) begin
            recal <= 1'b0;
            state <= IDLE;
          end
        end

        IDLE: begin
          if (request_pending) begin
            request_pending <= request_edge;
            recal           <= 1'b1;
            cal_en          <= 1'b1;
            wait_count      <= POWER_UP_WAIT;
            state           <= POWER_UP;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Live codes
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      pd_code <= '0;
      pu_code <= '0;
    end else if (state == FINISH && !recal) begin
      pd_code <= pd_copy;
      pu_code <= pu_try;
    end else if (state == LOAD && bus_idle) begin
      pd_code <= pd_copy;
      pu_code <= pu_shadow;
    end
  end

endmodule
