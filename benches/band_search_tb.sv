// ============================================================================
// band_search_tb.sv  Self-checking testbench of the band search
// ============================================================================
`timescale 1ns / 1fs

module band_search_tb;

  parameter int  PRESCALE      = 32;
  parameter int  REF_KHZ       = 50_000;
  parameter int  WINDOW_CYCLES = 512;
  parameter int  SETTLE_CYCLES = 64;
  parameter int  COUNT_BITS    = 12;
  parameter real STOP_NS       = 200.0;

  localparam int MAX_CORNERS  = 4;
  localparam int MAX_TARGETS  = 64;
  localparam int SEARCH_LIMIT = 40 * (WINDOW_CYCLES + 8 * SETTLE_CYCLES);

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------
  logic                  clk_ref = 1'b0;
  logic                  clk_div = 1'b0;
  logic                  rst_n   = 1'b1;
  logic                  start   = 1'b0;
  logic [COUNT_BITS-1:0] target  = '0;
  logic                  sw1, sw2, sw3;
  logic [2:0]            code;
  logic                  park;
  logic [1:0]            tune;
  logic                  done;

  band_search #(
    .WINDOW_CYCLES (WINDOW_CYCLES),
    .SETTLE_CYCLES (SETTLE_CYCLES),
    .COUNT_BITS    (COUNT_BITS)
  ) dut (.*);

  bit ref_running = 1'b0;
  always #(500_000.0 / REF_KHZ) if (ref_running) clk_ref = ~clk_ref;

  // --------------------------------------------------------------------------
  // Band table
  // --------------------------------------------------------------------------
  string corner_name [MAX_CORNERS];
  int    corners = 0;
  int    band_rows [MAX_CORNERS];
  int    f_low  [MAX_CORNERS][32];
  int    f_mid  [MAX_CORNERS][32];
  int    f_high [MAX_CORNERS][32];

  function automatic int corner_index(string name);
    for (int index = 0; index < corners; index++)
      if (corner_name[index] == name) return index;
    return -1;
  endfunction

  task automatic read_table(string path);
    int    file;
    int    line_number = 0;
    int    fields;
    string line, word, name, extra;
    int    mode, bank_code, low, mid, high, corner, band;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "band table %s cannot be opened", path);

    while ($fgets(line, file) != 0) begin
      line_number++;
      fields = $sscanf(line, "%s", word);
      if (fields < 1 || word.substr(0, 0) == "#") continue;

      fields = $sscanf(line, "%s %d %d %d %d %d %s", name, mode, bank_code, low, mid, high, extra);
      if (fields != 6)
        $fatal(1, "band table line %0d does not parse: %s", line_number, line);
      if (name != "tt" && name != "ss_cold" && name != "ss_hot" && name != "ff_hot")
        $fatal(1, "band table line %0d: unknown corner %s", line_number, name);
      if (mode < 0 || mode > 3 || bank_code < 0 || bank_code > 7)
        $fatal(1, "band table line %0d: mode or code out of range", line_number);
      if (!(low > 0 && low < mid && mid < high))
        $fatal(1, "band table line %0d: limits not in order", line_number);

      corner = corner_index(name);
      if (corner < 0) begin
        corner = corners++;
        corner_name[corner] = name;
        band_rows[corner]   = 0;
        for (int index = 0; index < 32; index++) f_mid[corner][index] = 0;
      end
      band = 8 * mode + 7 - bank_code;
      if (f_mid[corner][band] != 0)
        $fatal(1, "band table line %0d repeats %s mode %0d code %0d", line_number, name, mode, bank_code);
      f_low[corner][band]  = low;
      f_mid[corner][band]  = mid;
      f_high[corner][band] = high;
      band_rows[corner]++;
    end
    $fclose(file);

    if (corners == 0) $fatal(1, "band table %s holds no bands", path);
    for (int index = 0; index < corners; index++)
      if (band_rows[index] != 32)
        $fatal(1, "band table: corner %s has %0d bands, not 32", corner_name[index], band_rows[index]);
  endtask

  // --------------------------------------------------------------------------
  // Oscillator and prescaler model
  // --------------------------------------------------------------------------
  // The divided output runs at f_mid of the present mode and code, or at its
  // f_low or f_high while tune parks vtune at an end of its range. It stops
  // for STOP_NS after every change of a switch pin or of the code, and in
  // any setting that is not a mode. STOP_NS is well above the worst start-up
  // time of 30 ns, so that a window opened without the settle wait reads low
  // by more than a code overlap.
  int      corner_now    = 0;
  int      changes       = 0;
  bit      running       = 1'b0;
  realtime half_period   = 10.0;

  function automatic int mode_of(logic [2:0] setting);
    case (setting)
      3'b001:  return 0;
      3'b011:  return 1;
      3'b101:  return 2;
      3'b110:  return 3;
      default: return -1;
    endcase
  endfunction

  function automatic realtime half_period_now(int mode);
    int band;
    band = 8 * mode + 7 - code;
    case (tune)
      2'b01:   return 500_000.0 * PRESCALE / f_low[corner_now][band];
      2'b10:   return 500_000.0 * PRESCALE / f_high[corner_now][band];
      default: return 500_000.0 * PRESCALE / f_mid[corner_now][band];
    endcase
  endfunction

  task automatic restart(int change);
    int mode;
    #(STOP_NS);
    mode = mode_of({sw1, sw2, sw3});
    if (change == changes && mode >= 0 && !$isunknown(code)) begin
      half_period = half_period_now(mode);
      running     = 1'b1;
    end
  endtask

  // vtune moves the running oscillator without stopping it
  always @(tune)
    if (running && mode_of({sw1, sw2, sw3}) >= 0) half_period = half_period_now(mode_of({sw1, sw2, sw3}));

  always @(sw1, sw2, sw3, code, corner_now) begin
    running = 1'b0;
    changes++;
    fork
      restart(changes);
    join_none
  end

  always #(half_period) if (running) clk_div = ~clk_div;

  // --------------------------------------------------------------------------
  // Switch steps
  // --------------------------------------------------------------------------
  // Sampled on the falling reference edge, halfway between output updates.
  // Each new setting is judged once, and the first one out of reset too.
  int         illegal_steps = 0;
  logic [2:0] last_setting  = 3'bxxx;
  bit         judged_reset  = 1'b0;

  always @(negedge clk_ref) begin
    logic [2:0] setting;
    setting = {sw1, sw2, sw3};
    if (rst_n && (setting !== last_setting || !judged_reset)) begin
      if (setting == 3'b000 || setting == 3'b111 || $isunknown(setting)) begin
        illegal_steps++;
        $display("illegal switch setting %b at %0t", setting, $realtime);
      end else if (judged_reset && $countones(setting ^ last_setting) > 1) begin
        illegal_steps++;
        $display("switch step %b to %b at %0t", last_setting, setting, $realtime);
      end
      judged_reset = 1'b1;
    end
    last_setting = setting;
  end

  // --------------------------------------------------------------------------
  // Reset test
  // --------------------------------------------------------------------------
  int unknown_outputs = 0;

  task automatic count_unknown(string when);
    logic [10:0] outputs;
    int          unknown = 0;
    outputs = {sw1, sw2, sw3, code, park, tune, done};
    foreach (outputs[index]) if ($isunknown(outputs[index])) unknown++;
    if (unknown != 0) $display("%0d unknown output bits %s", unknown, when);
    unknown_outputs += unknown;
  endtask

  // --------------------------------------------------------------------------
  // Searches
  // --------------------------------------------------------------------------
  int    target_khz [MAX_TARGETS];
  int    targets;
  int    failures         = 0;
  int    held_targets     = 0;
  int    least_margin     = 1_000_000_000;
  int    least_khz        = 0;
  real   longest_us       = 0.0;
  int    all_least_margin = 1_000_000_000;
  real   all_longest_us   = 0.0;
  real   total_us         = 0.0;
  int    searches         = 0;
  string corner_summary [MAX_CORNERS];

  function automatic string mode_name(int mode);
    case (mode)
      0:       return "series";
      1:       return "primary";
      2:       return "secondary";
      3:       return "parallel";
      default: return "none";
    endcase
  endfunction

  // the corner's grid every 100 MHz, then the middle of each overlap in frequency order
  task automatic make_targets(int corner);
    targets = 0;
    for (int mhz = 2800; mhz <= 5000; mhz += 100) target_khz[targets++] = 1000 * mhz;
    for (int band = 0; band < 31; band++)
      if (f_high[corner][band] > f_low[corner][band + 1])
        target_khz[targets++] = (f_high[corner][band] + f_low[corner][band + 1]) / 2;
  endtask

  // park must stay asserted from the start until done
  bit searching    = 1'b0;
  bit park_dropped = 1'b0;

  // park and done change on the same edge, so done is looked at a little later
  always @(negedge park)
    if (searching) begin
      #1;
      if (!done) park_dropped = 1'b1;
    end

  task automatic search(int khz);
    longint  count;
    int      mode, band, margin;
    bit      held;
    realtime began;
    real     took_us;

    count = (2 * longint'(khz) * WINDOW_CYCLES + REF_KHZ * PRESCALE) / (2 * REF_KHZ * PRESCALE);
    target = COUNT_BITS'(count);
    repeat (4) @(posedge clk_ref);
    start = 1'b1;
    repeat (4) @(posedge clk_ref);
    start = 1'b0;

    park_dropped = !park || done;
    searching    = 1'b1;
    began        = $realtime;
    fork
      wait (done);
      repeat (SEARCH_LIMIT) @(posedge clk_ref);
    join_any
    disable fork;
    searching = 1'b0;
    took_us   = ($realtime - began) / 1000.0;
    if (took_us > longest_us) longest_us = took_us;
    total_us += took_us;
    searches++;
    repeat (2) @(negedge clk_ref);

    mode = mode_of({sw1, sw2, sw3});
    band = 8 * mode + 7 - code;
    held = done && !park && !park_dropped && mode >= 0 && !$isunknown(code)
           && f_low[corner_now][band] <= khz && khz <= f_high[corner_now][band];
    if (!held) failures++;

    if (mode >= 0) begin
      margin = khz - f_low[corner_now][band];
      if (f_high[corner_now][band] - khz < margin) margin = f_high[corner_now][band] - khz;
      if (held) held_targets++;
      if (held && margin < least_margin) begin
        least_margin = margin;
        least_khz    = khz;
      end
      $display("%-8s %8.3f  %-9s %0d  %8.3f %8.3f  %6.1f  %6.1f  %s", corner_name[corner_now],
               khz / 1.0e6, mode_name(mode), code, f_low[corner_now][band] / 1.0e6,
               f_high[corner_now][band] / 1.0e6, margin / 1.0e3, took_us, held ? "held" : "MISSED");
    end else
      $display("%-8s %8.3f  no mode (switches %b, done %b)  MISSED", corner_name[corner_now],
               khz / 1.0e6, {sw1, sw2, sw3}, done);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("table=%s", path)) path = "tests/cases/band_table.txt";
    read_table(path);

    // outputs in reset, before and after the first clock edges
    #1 rst_n = 1'b0;
    #1 count_unknown("in reset before any clock");
    ref_running = 1'b1;
    repeat (3) @(posedge clk_ref);
    #1 count_unknown("in reset after three clock edges");
    @(negedge clk_ref) rst_n = 1'b1;
    @(posedge clk_ref);
    #1 count_unknown("after the first edge out of reset");
    repeat (4) @(posedge clk_ref);
    #1 count_unknown("four edges out of reset");

    $display("corner   target    mode      code f_low    f_high   (GHz)  margin (MHz)  search (us)");
    for (int corner = 0; corner < corners; corner++) begin
      corner_now   = corner;
      least_margin = 1_000_000_000;
      longest_us   = 0.0;
      make_targets(corner);
      for (int index = 0; index < targets; index++) search(target_khz[index]);
      if (least_margin < all_least_margin) all_least_margin = least_margin;
      if (longest_us > all_longest_us) all_longest_us = longest_us;
      corner_summary[corner] = $sformatf("%-8s %3d targets, least margin %5.1f MHz at %5.3f GHz, longest search %5.1f us",
                                         corner_name[corner], targets, least_margin / 1.0e3,
                                         least_khz / 1.0e6, longest_us);
    end

    count_unknown("after the searches");
    foreach (corner_summary[corner]) if (corner < corners) $display("%s", corner_summary[corner]);
    $display("held targets: %0d", held_targets);
    $display("longest search: %0.1f us, mean %0.1f us", all_longest_us, total_us / searches);
    $display("illegal switch steps: %0d", illegal_steps);
    $display("failures = %0d", failures + illegal_steps);
    $display("unknown_outputs = %0d", unknown_outputs);

    // with no target held there is no margin to give, and the line is left without a number
    if (held_targets > 0) $display("least_margin_mhz = %0.1f", all_least_margin / 1.0e3);
    else                  $display("least_margin_mhz = none held");
    $finish;
  end

endmodule
