// ============================================================================
// band_search.sv  Start-up band search of the oscillator
// ============================================================================
// sw1, sw2 and sw3 are core-voltage logic. Level shifters outside the
// oscillator take them to the 3.3 V transformer-switch pins. While park is
// high, tune selects where vtune is parked: 00 mid-range, 01 most varactor
// capacitance (the band's bottom), 10 least capacitance (its top).

module band_search #(
  parameter int WINDOW_CYCLES = 512,
  parameter int SETTLE_CYCLES = 64,
  parameter int COUNT_BITS    = 12
) (
  input  logic                  clk_ref,
  input  logic                  clk_div,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic [COUNT_BITS-1:0] target,
  output logic                  sw1,
  output logic                  sw2,
  output logic                  sw3,
  output logic [2:0]            code,
  output logic                  park,
  output logic [1:0]            tune,
  output logic                  done
);

  localparam int TIMER_BITS = $clog2((WINDOW_CYCLES > SETTLE_CYCLES ? WINDOW_CYCLES : SETTLE_CYCLES) + 1);

  // --------------------------------------------------------------------------
  // Reset synchronisers
  // --------------------------------------------------------------------------
  logic [1:0] ref_reset_sync;
  logic [1:0] div_reset_sync;
  logic       ref_rst_n;
  logic       div_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) div_reset_sync <= 2'b00;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // --------------------------------------------------------------------------
  // Divided-oscillator counter
  // --------------------------------------------------------------------------
  // The count runs freely and crosses in Gray code, so the reference side
  // reads at most one bit in flight and a stopped oscillator reads as no
  // edges rather than stalling a handshake.
  logic [COUNT_BITS-1:0] div_count;
  logic [COUNT_BITS-1:0] div_gray;

  always_ff @(posedge clk_div or negedge div_rst_n)
    if (!div_rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 1'b1;
      div_gray  <= div_count ^ (div_count >> 1);
    end

  // --------------------------------------------------------------------------
  // Crossing into the reference domain
  // --------------------------------------------------------------------------
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] edges_now;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end

  for (genvar bit_index = 0; bit_index < COUNT_BITS; bit_index++) begin : gray_to_binary
    assign edges_now[bit_index] = ^gray_sync[COUNT_BITS-1:bit_index];
  end

  // --------------------------------------------------------------------------
  // Start request
  // --------------------------------------------------------------------------
  logic [2:0] start_sync;
  logic       start_rise;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) start_sync <= 3'b000;
    else            start_sync <= {start_sync[1:0], start};

  assign start_rise = start_sync[1] & ~start_sync[2];

  // --------------------------------------------------------------------------
  // Switch path
  // --------------------------------------------------------------------------
  // The settings form one chain in which neighbours differ in one bit and
  // every bit is cleared before another is set: primary 011, series 001,
  // secondary 101, the passing setting 100, parallel 110. A mode change
  // walks the chain one place per settle wait.
  function automatic logic [2:0] path_setting(input logic [2:0] place);
    case (place)
      3'd0:    path_setting = 3'b011;
      3'd1:    path_setting = 3'b001;
      3'd2:    path_setting = 3'b101;
      3'd3:    path_setting = 3'b100;
      default: path_setting = 3'b110;
    endcase
  endfunction

  function automatic logic [2:0] mode_place(input logic [1:0] mode);
    case (mode)
      2'd0:    mode_place = 3'd1;
      2'd1:    mode_place = 3'd0;
      2'd2:    mode_place = 3'd2;
      default: mode_place = 3'd4;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Search sequencer
  // --------------------------------------------------------------------------
  // Every band is counted with vtune parked at its top and, where the top
  // lies above the target, at its bottom too. A band's margin is the count
  // from the target to its nearer end, negative where the target lies
  // outside, and the band with the largest margin is chosen, the earlier
  // band winning a tie. An end that counts equal to the target gives a
  // margin of zero, so a band that holds the target by a count wins over it.
  typedef enum logic [2:0] {IDLE, SETTLE, MOVE, COUNT, DECIDE, HOLD} state_t;
  typedef logic signed [COUNT_BITS:0] margin_t;

  localparam logic [1:0] TUNE_MID    = 2'b00;
  localparam logic [1:0] TUNE_BOTTOM = 2'b01;
  localparam logic [1:0] TUNE_TOP    = 2'b10;
  localparam margin_t    NO_MARGIN   = {1'b1, {COUNT_BITS{1'b0}}};

  state_t                state;
  logic                  final_move;
  logic [4:0]            band;
  logic [1:0]            band_end;
  logic [4:0]            best_band;
  margin_t               best_margin;
  logic [COUNT_BITS-1:0] target_count;
  logic [COUNT_BITS-1:0] top_count;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            place;

  logic [4:0]            goal_band;
  logic [2:0]            goal_place;
  logic [2:0]            goal_code;
  logic [1:0]            goal_tune;
  margin_t               above_target;
  margin_t               top_margin;
  margin_t               band_margin;
  logic                  count_above;
  logic                  count_below;

  assign goal_band    = final_move ? best_band : band;
  assign goal_place   = mode_place(goal_band[4:3]);
  assign goal_code    = ~goal_band[2:0];
  assign goal_tune    = final_move ? tune : band_end;
  assign above_target = $signed({1'b0, window_count}) - $signed({1'b0, target_count});
  assign top_margin   = $signed({1'b0, top_count}) - $signed({1'b0, target_count});
  assign count_above  = window_count > target_count;
  assign count_below  = window_count < target_count;

  // margin of the band just counted, at its top alone or at both ends
  always_comb
    if (tune == TUNE_TOP)                band_margin = above_target;
    else if (-above_target < top_margin) band_margin = -above_target;
    else                                 band_margin = top_margin;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state         <= IDLE;
      final_move    <= 1'b0;
      band          <= '0;
      band_end      <= TUNE_TOP;
      best_band     <= '0;
      best_margin   <= NO_MARGIN;
      target_count  <= '0;
      top_count     <= '0;
      window_start  <= '0;
      window_count  <= '0;
      timer         <= '0;
      place         <= 3'd1;
      {sw1, sw2, sw3} <= 3'b001;
      code          <= 3'd7;
      park          <= 1'b0;
      tune          <= TUNE_MID;
      done          <= 1'b0;
    end else begin
      case (state)

        // wait for a start, holding the last choice
        IDLE, HOLD:
          if (start_rise) begin
            state        <= SETTLE;
            final_move   <= 1'b0;
            band         <= '0;
            band_end     <= TUNE_TOP;
            best_margin  <= NO_MARGIN;
            target_count <= target;
            timer        <= TIMER_BITS'(SETTLE_CYCLES);
            park         <= 1'b1;
            tune         <= TUNE_TOP;
            done         <= 1'b0;
          end

        // let the tank restart and vtune reach its park level
        SETTLE:
          if (timer == 0) state <= MOVE;
          else            timer <= timer - 1'b1;

        // one switch bit, or the code and the park level, per settle wait
        MOVE:
          if (place != goal_place) begin
            place           <= place < goal_place ? place + 1'b1 : place - 1'b1;
            {sw1, sw2, sw3} <= path_setting(place < goal_place ? place + 1'b1 : place - 1'b1);
            timer           <= TIMER_BITS'(SETTLE_CYCLES);
            state           <= SETTLE;
          end else if (code != goal_code || tune != goal_tune) begin
            code  <= goal_code;
            tune  <= goal_tune;
            timer <= TIMER_BITS'(SETTLE_CYCLES);
            state <= SETTLE;
          end else if (final_move) begin
            park  <= 1'b0;
            tune  <= TUNE_MID;
            done  <= 1'b1;
            state <= HOLD;
          end else begin
            window_start <= edges_now;
            timer        <= TIMER_BITS'(WINDOW_CYCLES - 1);
            state        <= COUNT;
          end

        // count window, in reference cycles
        COUNT:
          if (timer == 0) begin
            window_count <= edges_now - window_start;
            state        <= DECIDE;
          end else begin
            timer <= timer - 1'b1;
          end

        // keep the largest margin, then count the bottom or step on
        // Both ends rise with the band inside a mode, and the lowest band of
        // each mode lies above that of the mode before. A bottom at or above
        // the target therefore ends its mode, and in a mode's lowest band ends
        // the search, because every band left would hold it by less.
        DECIDE: begin
          state <= MOVE;
          if (tune == TUNE_TOP && count_above) begin
            top_count <= window_count;
            band_end  <= TUNE_BOTTOM;
          end else begin
            band_end <= TUNE_TOP;
            if (band_margin > best_margin) begin
              best_margin <= band_margin;
              best_band   <= band;
            end
            if (tune == TUNE_BOTTOM && !count_below && (band[2:0] == 3'd0 || band[4:3] == 2'd3))
              final_move <= 1'b1;
            else if (tune == TUNE_BOTTOM && !count_below)
              band <= {band[4:3] + 2'd1, 3'd0};
            else if (band == 5'd31)
              final_move <= 1'b1;
            else
              band <= band + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
