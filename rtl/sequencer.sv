module sequencer #(
  parameter int EDGE_WIDTH = 5) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic                  force_band,
  input  logic [2:0]            forced_band,
  input  logic [2:0]            swallow_value,
  input  logic                  restart,
  input  logic [EDGE_WIDTH-1:0] edges,
  output logic [2:0]            band,
  output logic [2:0]            swallow,
  output logic                  cp_en,
  output logic                  preset,
  output logic                  div_rst,
  output logic                  lock,
  output logic                  lol,
  output logic                  lol_event,
  output logic                  cal_fail,
  output logic                  busy,
  output logic [7:0]            count);

  localparam int WAIT_CYCLES   = 192;
  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 64;
  localparam int TARGET        = 64;
  localparam int FAIL_MARGIN   = 6;
  localparam int LOCK_WINDOWS  = 16;
  localparam int EDGE_LATENCY  = 3;

  typedef enum logic [2:0] {
    DISABLED,
    WAIT,
    SEARCH,
    FAIL,
    RESET_DIV,
    ACQUIRE,
    LOCKED
  } state_t;

  state_t            state, state_next;
  logic [7:0]        timer, timer_next;
  logic [7:0]        sum, sum_next;
  logic [3:0]        step, step_next;
  logic [2:0]        code, code_next;
  logic [2:0]        chosen, chosen_next;
  logic [7:0]        chosen_count, chosen_count_next;
  logic [7:0]        previous, previous_next;
  logic signed [7:0] phase, phase_next;
  logic [7:0]        count_next;
  logic [2:0]        swallow_next;
  logic              lol_next;
  logic              lol_event_next;

  logic [8:0]        sum_wide;
  logic [7:0]        total;
  logic [8:0]        pair;
  logic              slow;
  logic [2:0]        neighbour;
  logic [7:0]        kept_count;
  logic [2:0]        kept;
  logic              enter_wait;
  logic              lost;
  logic              first_window;
  logic [7:0]        window_end;

  function automatic logic [7:0] distance(input logic [7:0] value);
    return value >= 8'(TARGET) ? value - 8'(TARGET) : 8'(TARGET) - value;
  endfunction

  // window total, saturating
  assign sum_wide = {1'b0, sum} + 9'(edges);
  assign total    = sum_wide[8] ? 8'hff : sum_wide[7:0];
  assign pair     = {1'b0, total} + {1'b0, previous};
  assign slow     = total < 8'(TARGET);

  // the first window after the divider reset is shifted by the edge
  // counter's latency, so that it holds exactly the edges after the release
  assign first_window = state == ACQUIRE && step == 4'd0;
  assign window_end   = first_window ? 8'(EDGE_LATENCY + WINDOW_CYCLES - 1) : 8'(WINDOW_CYCLES - 1);

  always_comb begin
    state_next        = state;
    timer_next        = timer + 1'b1;
    sum_next          = sum;
    step_next         = step;
    code_next         = code;
    chosen_next       = chosen;
    chosen_count_next = chosen_count;
    previous_next     = previous;
    phase_next        = phase;
    count_next        = count;
    swallow_next      = swallow;
    lol_next          = lol;
    lol_event_next    = 1'b0;
    enter_wait        = 1'b0;
    lost              = 1'b0;
    neighbour         = code;
    kept              = code;
    kept_count        = total;

    case (state)
      DISABLED:
        enter_wait = 1'b1;

      // the band moves a cycle after lock falls, once the output clock gate is shut
      WAIT: begin
        if (timer == '0)
          code_next = force_band ? forced_band : 3'b100;

        if (timer == 8'(WAIT_CYCLES - 1)) begin
          timer_next = '0;
          sum_next   = '0;
          step_next  = '0;
          if (force_band)
            state_next = RESET_DIV;
          else
            state_next = SEARCH;
        end
      end

      // binary search from 3'b100, then the chosen code against one neighbour
      SEARCH: begin
        if (timer >= 8'(SETTLE_CYCLES))
          sum_next = total;

        if (timer == 8'(SETTLE_CYCLES + WINDOW_CYCLES - 1)) begin
          timer_next = '0;
          sum_next   = '0;
          step_next  = step + 1'b1;
          count_next = total;

          case (step)
            4'd0: begin
              code_next[2] = slow;
              code_next[1] = 1'b1;
            end

            4'd1: begin
              code_next[1] = slow;
              code_next[0] = 1'b1;
            end

            4'd2:
              code_next[0] = slow;

            4'd3: begin
              if (slow)
                neighbour = code == 3'd7 ? code : code + 1'b1;
              else
                neighbour = code == 3'd0 ? code : code - 1'b1;
              chosen_next       = code;
              chosen_count_next = total;
              code_next         = neighbour;
            end

            default: begin
              if (distance(total) >= distance(chosen_count)) begin
                kept       = chosen;
                kept_count = chosen_count;
              end
              code_next = kept;

              if ((kept == 3'd7 && kept_count < 8'(TARGET - FAIL_MARGIN))
                  || (kept == 3'd0 && kept_count > 8'(TARGET + FAIL_MARGIN)))
                state_next = FAIL;
              else
                state_next = RESET_DIV;
            end
          endcase
        end
      end

      FAIL:
        timer_next = timer;

      RESET_DIV: begin
        timer_next = '0;
        sum_next   = '0;
        step_next  = '0;
        state_next = ACQUIRE;
      end

      // abutting windows, which go on in lock to keep the count register fresh
      ACQUIRE, LOCKED: begin
        if (!first_window || timer >= 8'(EDGE_LATENCY))
          sum_next = total;

        if (timer == window_end) begin
          timer_next    = '0;
          sum_next      = '0;
          count_next    = total;
          previous_next = total;

          if (state == ACQUIRE) begin
            step_next = step + 1'b1;
            if (step != 4'd0 && pair >= 9'(2 * TARGET - 1) && pair <= 9'(2 * TARGET + 1)) begin
              state_next = LOCKED;
              phase_next = '0;
              lol_next   = 1'b0;
            end else if (step == 4'(LOCK_WINDOWS - 1)) begin
              lost = 1'b1;
            end
          end
        end

        // divided minus reference edges since the lock edge
        if (state == LOCKED) begin
          phase_next = phase + $signed(8'(edges)) - 8'sd1;
          if (phase_next >= 8'sd2 || phase_next <= -8'sd2)
            lost = 1'b1;
        end
      end

      default:
        enter_wait = 1'b1;
    endcase

    if (lost) begin
      lol_next       = 1'b1;
      lol_event_next = 1'b1;
      if (force_band)
        state_next = RESET_DIV;
      else
        enter_wait = 1'b1;
    end

    if (restart) begin
      lol_next   = 1'b0;
      enter_wait = 1'b1;
    end

    if (!enable) begin
      state_next = DISABLED;
    end else if (enter_wait) begin
      state_next   = WAIT;
      timer_next   = '0;
      sum_next     = '0;
      step_next    = '0;
      code_next    = code;
      swallow_next = swallow_value;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= WAIT;
      timer        <= '0;
      sum          <= '0;
      step         <= '0;
      code         <= 3'b100;
      chosen       <= 3'b100;
      chosen_count <= '0;
      previous     <= '0;
      phase        <= '0;
      count        <= '0;
      swallow      <= 3'd2;
      lol          <= 1'b0;
      lol_event    <= 1'b0;
      preset       <= 1'b1;
      cp_en        <= 1'b0;
      div_rst      <= 1'b0;
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
      busy         <= 1'b1;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      sum          <= sum_next;
      step         <= step_next;
      code         <= code_next;
      chosen       <= chosen_next;
      chosen_count <= chosen_count_next;
      previous     <= previous_next;
      phase        <= phase_next;
      count        <= count_next;
      swallow      <= swallow_next;
      lol          <= lol_next;
      lol_event    <= lol_event_next;
      preset       <= !(state_next == ACQUIRE || state_next == LOCKED);
      cp_en        <= state_next == ACQUIRE || state_next == LOCKED;
      div_rst      <= state_next == DISABLED || state_next == RESET_DIV;
      lock         <= state_next == LOCKED;
      cal_fail     <= state_next == FAIL;
      busy         <= state_next == WAIT || state_next == SEARCH;
    end

  assign band = code;

endmodule
