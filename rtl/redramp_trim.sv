// Trim engine of redramp. On a start edge it counts CLK edges over one window at code 4, predicts
// the code nearest the target from the typical step table, and counts at that code and at its
// neighbour on the far side of the target. It keeps the measured code whose count came nearest the
// target, ties to the lower code, and raises done if that count is within 3% of the target, else fail.
module redramp_trim #(
  parameter int WINDOW_BITS = 14,
  parameter int SETTLE_BITS = 10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        osc_clk,
  input  logic [11:0] target,
  output logic [2:0]  trim,
  output logic        busy,
  output logic        done,
  output logic        fail
);

  // Step table
  // Each code's frequency against code 4's in 1/1024, code 0 first, from the period model at typ
  // (python3 -m redramp.trim_yield prints it). The table is a flat vector because Icarus 13 takes
  // no array parameters.
  localparam int RATIO_BITS = 16;
  localparam logic [8*RATIO_BITS-1:0] STEP_RATIO = {
    16'd893, 16'd926, 16'd959, 16'd991, 16'd1024, 16'd1056, 16'd1089, 16'd1121
  };

  localparam int COUNT_BITS = (WINDOW_BITS > 12) ? WINDOW_BITS : 12;
  localparam int PRODUCT_BITS = COUNT_BITS + RATIO_BITS;
  localparam logic [WINDOW_BITS-1:0] SETTLE_LAST = (1 << SETTLE_BITS) - 1;
  localparam logic [WINDOW_BITS-1:0] WINDOW_LAST = '1;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, EVALUATE, PREDICT, CHOOSE, FINISH} state_t;
  typedef enum logic [1:0] {CODE4, PREDICTED, NEIGHBOUR} window_t;

  function automatic logic [RATIO_BITS-1:0] step_ratio(input logic [2:0] code);
    step_ratio = STEP_RATIO[(7 - int'(code)) * RATIO_BITS +: RATIO_BITS];
  endfunction

  state_t                   state;
  window_t                  window;
  logic                     reset_n;
  logic                     osc_sync;
  logic                     osc_previous;
  logic                     start_previous;
  logic [WINDOW_BITS-1:0]   timer;
  logic [COUNT_BITS-1:0]    edges;
  logic [11:0]              target_held;
  logic [COUNT_BITS-1:0]    code4_edges;
  logic [2:0]               best_code;
  logic [COUNT_BITS-1:0]    best_error;
  logic [2:0]               scan_code;
  logic [PRODUCT_BITS-1:0]  multiplicand;
  logic [RATIO_BITS-1:0]    multiplier;
  logic [PRODUCT_BITS-1:0]  product;
  logic [PRODUCT_BITS-1:0]  scaled_target;
  logic [2:0]               predicted_code;
  logic [PRODUCT_BITS-1:0]  prediction_error;

  // Reset and CLK synchronisers
  redramp_sync reset_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(reset_n));
  redramp_sync osc_clk_sync (.clk(clk), .rst_n(reset_n), .d(osc_clk), .q(osc_sync));

  // Edges and distances
  logic                     start_edge;
  logic                     osc_edge;
  logic                     above;
  logic [COUNT_BITS-1:0]    error;
  logic [PRODUCT_BITS-1:0]  product_error;
  logic [2:0]               neighbour;
  logic                     has_neighbour;
  logic                     in_tolerance;

  assign start_edge = start && !start_previous;
  assign osc_edge = osc_sync && !osc_previous;
  assign above = edges > COUNT_BITS'(target_held);
  assign error = above ? edges - COUNT_BITS'(target_held) : COUNT_BITS'(target_held) - edges;
  assign product_error = (product > scaled_target) ? product - scaled_target : scaled_target - product;
  assign neighbour = above ? trim - 3'd1 : trim + 3'd1;
  assign has_neighbour = above ? (trim != 3'd0) : (trim != 3'd7);
  assign in_tolerance = 32'(best_error) * 100 <= 32'(target_held) * 3;

  // Sequence
  // start_previous resets high so that a start held high through reset is not taken for an edge.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      window <= CODE4;
      trim <= 3'd4;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      osc_previous <= 1'b0;
      start_previous <= 1'b1;
      timer <= '0;
      edges <= '0;
      target_held <= '0;
      code4_edges <= '0;
      best_code <= 3'd4;
      best_error <= '0;
      scan_code <= '0;
      multiplicand <= '0;
      multiplier <= '0;
      product <= '0;
      scaled_target <= '0;
      predicted_code <= 3'd4;
      prediction_error <= '0;
    end else begin
      osc_previous <= osc_sync;
      start_previous <= start;

      case (state)
        IDLE:
          if (start_edge) begin
            target_held <= target;
            trim <= 3'd4;
            busy <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            window <= CODE4;
            timer <= '0;
            state <= SETTLE;
          end

        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == SETTLE_LAST) begin
            timer <= '0;
            edges <= '0;
            state <= COUNT;
          end
        end

        COUNT: begin
          timer <= timer + 1'b1;
          edges <= edges + osc_edge;
          if (timer == WINDOW_LAST)
            state <= EVALUATE;
        end

        // keep the nearest count, ties to the lower code
        EVALUATE: begin
          if (window == CODE4 || error < best_error || (error == best_error && trim < best_code)) begin
            best_code <= trim;
            best_error <= error;
          end

          case (window)
            CODE4: begin
              code4_edges <= edges;
              scaled_target <= PRODUCT_BITS'(target_held) * step_ratio(3'd4);
              scan_code <= 3'd0;
              multiplicand <= PRODUCT_BITS'(edges);
              multiplier <= step_ratio(3'd0);
              product <= '0;
              state <= PREDICT;
            end

            // code 4 was counted first, so it is never counted again as a neighbour
            PREDICTED:
              if (has_neighbour && neighbour != 3'd4) begin
                trim <= neighbour;
                window <= NEIGHBOUR;
                timer <= '0;
                state <= SETTLE;
              end else begin
                state <= FINISH;
              end

            default:
              state <= FINISH;
          endcase
        end

        // code 4's count times each step, shift and add, against the target times code 4's step
        PREDICT:
          if (multiplier != '0) begin
            if (multiplier[0])
              product <= product + multiplicand;
            multiplicand <= multiplicand << 1;
            multiplier <= multiplier >> 1;
          end else begin
            if (scan_code == 3'd0 || product_error < prediction_error) begin
              predicted_code <= scan_code;
              prediction_error <= product_error;
            end

            if (scan_code == 3'd7) begin
              state <= CHOOSE;
            end else begin
              scan_code <= scan_code + 3'd1;
              multiplicand <= PRODUCT_BITS'(code4_edges);
              multiplier <= step_ratio(scan_code + 3'd1);
              product <= '0;
            end
          end

        CHOOSE: begin
          if (predicted_code == 3'd4) begin
            trim <= (code4_edges > COUNT_BITS'(target_held)) ? 3'd3 : 3'd5;
            window <= NEIGHBOUR;
          end else begin
            trim <= predicted_code;
            window <= PREDICTED;
          end
          timer <= '0;
          state <= SETTLE;
        end

        FINISH: begin
          trim <= best_code;
          busy <= 1'b0;
          done <= in_tolerance;
          fail <= !in_tolerance;
          state <= IDLE;
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
