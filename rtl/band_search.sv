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
  // The search counts every band at mid-range, keeps the nearest, then counts
  // that band at both ends of the varactor range. Where the mid-range point
  // sits in the range moves with process, so the nearest band need not hold
  // the target: a bottom above it steps one band down and a top below it one
  // band up, at most three times and never back. An end that counts equal
  // to the target counts as a miss, which keeps a count of margin.
  typedef enum logic [2:0] {IDLE, SETTLE, MOVE, COUNT, DECIDE, HOLD} state_t;

  localparam logic [1:0] TUNE_MID    = 2'b00;
  localparam logic [1:0] TUNE_BOTTOM = 2'b01;
  localparam logic [1:0] TUNE_TOP    = 2'b10;

  state_t                state;
  logic                  final_move;
  logic [4:0]            band;
  logic [4:0]            best_band;
  logic [COUNT_BITS-1:0] best_distance;
  logic [COUNT_BITS-1:0] target_count;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            place;
  logic                  checking;
  logic [1:0]            corrections;
  logic                  stepped_down;
  logic                  stepped_up;

  logic [4:0]            goal_band;
  logic [2:0]            goal_place;
  logic [2:0]            goal_code;
  logic [COUNT_BITS-1:0] distance;

  assign goal_band  = final_move ? best_band : band;
  assign goal_place = mode_place(goal_band[4:3]);
  assign goal_code  = ~goal_band[2:0];
  assign distance   = window_count > target_count ? window_count - target_count
                                                  : target_count - window_count;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state         <= IDLE;
      final_move    <= 1'b0;
      band          <= '0;
      best_band     <= '0;
      best_distance <= '1;
      target_count  <= '0;
      window_start  <= '0;
      window_count  <= '0;
      timer         <= '0;
      place         <= 3'd1;
      {sw1, sw2, sw3} <= 3'b001;
      code          <= 3'd7;
      park          <= 1'b0;
      tune          <= TUNE_MID;
      done          <= 1'b0;
      checking      <= 1'b0;
      corrections   <= '0;
      stepped_down  <= 1'b0;
      stepped_up    <= 1'b0;
    end else begin
      case (state)

        // wait for a start, holding the last choice
        IDLE, HOLD:
          if (start_rise) begin
            state         <= SETTLE;
            final_move    <= 1'b0;
            band          <= '0;
            best_distance <= '1;
            target_count  <= target;
            timer         <= TIMER_BITS'(SETTLE_CYCLES);
            park          <= 1'b1;
            tune          <= TUNE_MID;
            done          <= 1'b0;
            checking      <= 1'b0;
            corrections   <= '0;
            stepped_down  <= 1'b0;
            stepped_up    <= 1'b0;
          end

        // let the tank restart and vtune reach its park level
        SETTLE:
          if (timer == 0) state <= MOVE;
          else            timer <= timer - 1'b1;

        // one switch bit or the code per settle wait, then count or hold
        MOVE:
          if (place != goal_place) begin
            place           <= place < goal_place ? place + 1'b1 : place - 1'b1;
            {sw1, sw2, sw3} <= path_setting(place < goal_place ? place + 1'b1 : place - 1'b1);
            timer           <= TIMER_BITS'(SETTLE_CYCLES);
            state           <= SETTLE;
          end else if (code != goal_code) begin
            code  <= goal_code;
            timer <= TIMER_BITS'(SETTLE_CYCLES);
            state <= SETTLE;
          end else if (final_move && !checking) begin
            checking <= 1'b1;
            tune     <= TUNE_BOTTOM;
            timer    <= TIMER_BITS'(SETTLE_CYCLES);
            state    <= SETTLE;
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

        // keep the closest band, then step on, or check the chosen band
        // Frequency rises with the band inside a mode, and the lowest band of
        // each mode lies above that of the mode before. A count above the
        // target therefore ends its mode, and in a mode's lowest band ends
        // the search, because every band left would lie farther away.
        DECIDE:
          if (!checking) begin
            if (distance < best_distance) begin
              best_distance <= distance;
              best_band     <= band;
            end
            if (band == 5'd31 || (window_count > target_count && (band[2:0] == 3'd0 || band[4:3] == 2'd3)))
              final_move <= 1'b1;
            else if (window_count > target_count)
              band <= {band[4:3] + 2'd1, 3'd0};
            else
              band <= band + 1'b1;
            state <= MOVE;

          // bottom of the chosen band
          end else if (tune == TUNE_BOTTOM) begin
            if (window_count >= target_count && best_band != 5'd0 && !stepped_up && corrections != 2'd3) begin
              best_band    <= best_band - 1'b1;
              stepped_down <= 1'b1;
              corrections  <= corrections + 1'b1;
              state        <= MOVE;
            end else begin
              tune  <= TUNE_TOP;
              timer <= TIMER_BITS'(SETTLE_CYCLES);
              state <= SETTLE;
            end

          // top of the chosen band
          end else begin
            if (window_count <= target_count && best_band != 5'd31 && !stepped_down && corrections != 2'd3) begin
              best_band   <= best_band + 1'b1;
              stepped_up  <= 1'b1;
              corrections <= corrections + 1'b1;
              tune        <= TUNE_BOTTOM;
              state       <= MOVE;
            end else begin
              park  <= 1'b0;
              tune  <= TUNE_MID;
              done  <= 1'b1;
              state <= HOLD;
            end
          end

        default: state <= IDLE;
      endcase
    end

endmodule
