`timescale 1ps / 1fs

module tb_trim_search;

  localparam int TARGET = 1800;
  localparam int WINDOW = 8192;
  localparam int SETTLE = 64;
  localparam int PRESCALE = 64;
  localparam int COUNT_MAX = 4095;
  localparam int LIMIT = TARGET / 8;
  localparam int SEARCH_CLOCKS = 8 * (SETTLE + WINDOW);
  localparam real NOMINAL_PERIOD_PS = 31250.0;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       bypass = 1'b0;
  logic [2:0] trim_pin = 3'b000;
  logic       tx_data = 1'b0;
  logic       data;
  logic       tap_en;
  logic [2:0] trim;
  logic       done;
  logic       fail;
  logic       carrier;
  real        envelope_v;
  real        rf_v;
  real        supply_a;

  real period_ps = NOMINAL_PERIOD_PS;
  real table_hz [0:7];
  int  failures = 0;
  int  carrier_edges = 0;

  // a tank that never starts at some codes, or a tap left open, kills the carrier outside
  // the logic
  logic [7:0] tank_starts = '1;
  logic       tap_wired = 1'b1;
  logic       model_data;
  logic       model_tap_en;

  assign model_data = data & tank_starts[trim];
  assign model_tap_en = tap_en & tap_wired;

  always #(period_ps / 2.0) clk_ref = ~clk_ref;

  // transmit data toggles a quarter period after every rising reference edge, so it is settled
  // wherever the checks sample, at the falling edges
  always @(posedge clk_ref) tx_data <= #(period_ps / 4.0) ~tx_data;

  always @(posedge carrier) carrier_edges++;

  // a code changed under a running carrier overstresses the newly opened switch, so during a
  // search the code may change only after data has been low for a reference period, and data
  // must stay low for another period after it
  string   watched = "";
  bit      moved_since_rise = 1'b0;
  realtime data_fell = 0.0;
  realtime trim_moved = 0.0;

  trim_search dut (.*);

  tx_model #(.STEP_S(1e-9)) model (
    .data(model_data),
    .trim(trim),
    .tap_en(model_tap_en),
    .envelope_v(envelope_v),
    .rf_v(rf_v),
    .supply_a(supply_a),
    .carrier(carrier)
  );

  task automatic check(input bit pass, input string what);
    if (!pass) begin
      failures++;
      $display("fail: %s", what);
    end
  endtask

  always @(data)
    if (data === 1'b0) data_fell = $realtime;
    else if (moved_since_rise) begin
      moved_since_rise = 1'b0;
      check($realtime - trim_moved >= period_ps,
            $sformatf("%s: data %b %0.3f ns after trim moved to %03b", watched, data,
                      ($realtime - trim_moved) / 1000.0, trim));
    end

  always @(trim)
    if (watched != "") begin
      check(data === 1'b0 && $realtime - data_fell >= period_ps,
            $sformatf("%s: trim moved to %03b with data %b, %0.3f ns after data fell", watched,
                      trim, data, ($realtime - data_fell) / 1000.0));
      trim_moved = $realtime;
      moved_since_rise = 1'b1;
    end

  function automatic bit known(input logic [2:0] value);
    return ^value !== 1'bx;
  endfunction

  // carrier tables
  task automatic spread(input real center_hz, input real step);
    for (int code = 0; code < 8; code++)
      table_hz[code] = center_hz * (1.0 + step * (3.5 - code));
  endtask

  task automatic listed(input real f0, f1, f2, f3, f4, f5, f6, f7);
    table_hz[0] = f0;
    table_hz[1] = f1;
    table_hz[2] = f2;
    table_hz[3] = f3;
    table_hz[4] = f4;
    table_hz[5] = f5;
    table_hz[6] = f6;
    table_hz[7] = f7;
  endtask

  task automatic load_table;
    for (int code = 0; code < 8; code++)
      model.f_code_hz[code] = table_hz[code];
  endtask

  // expected codes from the table and the dead codes
  function automatic real exact_count(input int code);
    if (!tap_wired || !tank_starts[code]) return 0.0;
    return table_hz[code] / PRESCALE * WINDOW * period_ps * 1e-12;
  endfunction

  // a window can catch one edge more or less than its exact count, so every code that some
  // such rounding lets win is accepted. With exact counts only the lower code of a tie is, and
  // a failure is accepted only where every code can lie beyond the limit.
  task automatic acceptable_codes(input bit exact, output logic [7:0] codes, output bit may_fail);
    real low_error [0:7];
    real high_error [0:7];
    real count;
    real low;
    real high;

    for (int code = 0; code < 8; code++) begin
      count = exact_count(code);
      if (exact) begin
        low = $floor(count + 0.5);
        high = low;
      end else begin
        low = $floor(count - 0.01);
        high = $ceil(count + 0.01);
      end
      if (low < 0) low = 0;
      if (low > COUNT_MAX) low = COUNT_MAX;
      if (high > COUNT_MAX) high = COUNT_MAX;
      high_error[code] = (high - TARGET > TARGET - low) ? high - TARGET : TARGET - low;
      if (low <= TARGET && high >= TARGET) low_error[code] = 0.0;
      else if (low > TARGET) low_error[code] = low - TARGET;
      else low_error[code] = TARGET - high;
    end

    codes = '0;
    may_fail = 1'b1;
    for (int code = 0; code < 8; code++) begin
      if (high_error[code] <= LIMIT) may_fail = 1'b0;
      codes[code] = low_error[code] <= LIMIT;
      for (int other = 0; other < 8; other++)
        if (other < code && !(low_error[code] < high_error[other])) codes[code] = 1'b0;
        else if (other > code && !(low_error[code] <= high_error[other])) codes[code] = 1'b0;
    end
  endtask

  function automatic string code_list(input logic [7:0] codes);
    string text = "";
    if (codes == '0) return "a failure";
    for (int code = 0; code < 8; code++)
      if (codes[code]) text = {text, (text == "") ? "" : " or ", $sformatf("%03b", code[2:0])};
    return text;
  endfunction

  // searches
  task automatic reset_into(input logic bypass_level, input logic [2:0] pin, input string name);
    rst_n = 1'b0;
    bypass = bypass_level;
    trim_pin = pin;
    repeat (4) begin
      @(negedge clk_ref);
      check(data === tx_data, $sformatf("%s: data %b in reset, tx_data %b", name, data, tx_data));
    end
    check(tap_en === 1'b0, {name, ": tap_en not low in reset"});
    check(done === 1'b0, {name, ": done not low in reset"});
    check(fail === 1'b0, {name, ": fail not low in reset"});
    check(trim === pin, $sformatf("%s: trim %03b in reset, pins at %03b", name, trim, pin));
    rst_n = 1'b1;
  endtask

  task automatic await_search(input string name, input bit exact);
    logic [7:0] codes;
    bit  may_fail;
    int  clocks = 0;
    int  start_clock = -1;
    bit  dropped = 1'b0;
    bit  early_done = 1'b0;
    bit  early_fail = 1'b0;
    bit  data_unknown = 1'b0;
    bit  data_wrong = 1'b0;
    int  keyings = 0;
    int  high_clocks = 0;
    bit  previous_high = 1'b0;
    logic [2:0] keyed_code;
    bit  moved = 1'b0;
    logic [2:0] kept;
    logic kept_fail;

    acceptable_codes(exact, codes, may_fail);

    watched = name;
    while (done !== 1'b1 && clocks < SEARCH_CLOCKS + 256) begin
      @(negedge clk_ref);
      clocks++;
      if (tap_en === 1'b1 && start_clock < 0) start_clock = clocks;
      if (start_clock >= 0 && tap_en !== 1'b1 && done !== 1'b1) dropped = 1'b1;
      if (done !== 1'b0 && done !== 1'b1) early_done = 1'b1;
      if (done !== 1'b1 && fail !== 1'b0) early_fail = 1'b1;
      if (tap_en === 1'b0 && data !== tx_data) data_wrong = 1'b1;

      // every code is keyed once, for its settling time and window at least
      if (tap_en === 1'b1 && data !== 1'b0 && data !== 1'b1) data_unknown = 1'b1;
      if (tap_en === 1'b1 && data === 1'b1) begin
        if (!previous_high) begin
          keyings++;
          keyed_code = trim;
        end
        high_clocks++;
      end else begin
        if (previous_high)
          check(high_clocks >= SETTLE + WINDOW,
                $sformatf("%s: data high for only %0d reference clocks at code %03b", name,
                          high_clocks, keyed_code));
        high_clocks = 0;
      end
      previous_high = tap_en === 1'b1 && data === 1'b1;
    end
    watched = "";

    check(start_clock >= 0 && start_clock <= 8,
          $sformatf("%s: tap_en rose after %0d reference clocks", name, start_clock));
    check(!dropped, {name, ": tap_en fell before done"});
    check(!early_done, {name, ": done unknown during the search"});
    check(!early_fail, {name, ": fail not low during the search"});
    check(!data_unknown, {name, ": data unknown during the search"});
    check(keyings == 8, $sformatf("%s: data rose %0d times during the search", name, keyings));
    check(!data_wrong, {name, ": data not following tx_data with tap_en low"});
    check(done === 1'b1, $sformatf("%s: no done after %0d reference clocks", name, clocks));
    if (done === 1'b1) begin
      check(clocks >= SEARCH_CLOCKS && clocks <= SEARCH_CLOCKS + 64,
            $sformatf("%s: search took %0d reference clocks", name, clocks));
      if (fail === 1'b1)
        check(may_fail && trim === trim_pin,
              $sformatf("%s: failed with trim %03b and pins at %03b, expected %s",
                        name, trim, trim_pin, code_list(codes)));
      else
        check(fail === 1'b0 && known(trim) && codes[trim],
              $sformatf("%s: kept code %03b with fail %b, expected %s",
                        name, trim, fail, code_list(codes)));
      kept = trim;
      kept_fail = fail;

      // the result holds against the pins, and a failed search hands trim back to them
      for (int pin = 0; pin < 8 && !moved; pin++) begin
        trim_pin = pin[2:0];
        repeat (2) @(negedge clk_ref);
        moved = trim !== (kept_fail ? trim_pin : kept) || done !== 1'b1 || fail !== kept_fail
                || tap_en !== 1'b0 || data !== tx_data;
        check(!moved, $sformatf({"%s: after done, trim %03b done %b fail %b tap_en %b data %b",
                                 " with pins at %03b and tx_data %b"},
                                name, trim, done, fail, tap_en, data, trim_pin, tx_data));
      end
    end
  endtask

  task automatic search_case(input string name, input bit exact);
    load_table();
    reset_into(1'b0, 3'b101, name);
    await_search(name, exact);
  endtask

  // bypass
  task automatic hold_bypass(input string name, input int settle_clocks);
    int edges;
    bit wrong = 1'b0;

    repeat (settle_clocks) @(negedge clk_ref);
    edges = carrier_edges;
    for (int pin = 7; pin >= 0 && !wrong; pin--) begin
      trim_pin = pin[2:0];
      repeat (4) @(negedge clk_ref);
      wrong = trim !== trim_pin || tap_en !== 1'b0 || done !== 1'b0 || fail !== 1'b0
              || data !== tx_data;
      check(!wrong, $sformatf({"%s: trim %03b tap_en %b done %b fail %b data %b",
                               " with pins at %03b and tx_data %b"},
                              name, trim, tap_en, done, fail, data, trim_pin, tx_data));
    end
    check(carrier_edges == edges,
          $sformatf("%s: %0d carrier edges while bypassed", name, carrier_edges - edges));
  endtask

  initial begin
    rst_n = 1'bx;
    #1000;

    spread(452e6, 0.016);
    search_case("1.6% steps about 452 MHz", 1'b0);

    spread(445e6, 0.005);
    search_case("0.5% steps about 445 MHz", 1'b0);

    spread(485e6, 0.03);
    search_case("3% steps about 485 MHz", 1'b0);

    listed(462e6, 458e6, 455e6, 447.0e6, 452.9e6, 449.2e6, 441e6, 436e6);
    search_case("uneven table", 1'b0);

    spread(405e6, 0.016);
    search_case("target above code 000", 1'b0);

    spread(500e6, 0.016);
    search_case("target below code 111", 1'b0);

    // limit
    spread(362e6, 0.03);
    search_case("only code 000 within the limit", 1'b0);

    listed(540e6, 520e6, 512e6, 392e6, 385e6, 380e6, 300e6, 250e6);
    search_case("every code beyond the limit", 1'b0);

    // dead carriers
    spread(452e6, 0.016);
    tank_starts = 8'b1110_0110;
    search_case("no carrier at codes 000, 011 and 100", 1'b0);
    check(tank_starts[trim],
          $sformatf("no carrier at codes 000, 011 and 100: kept dead code %03b", trim));
    tank_starts = '1;

    tap_wired = 1'b0;
    search_case("tap left open", 1'b0);
    tap_wired = 1'b1;

    tank_starts = '0;
    search_case("no carrier at any code", 1'b0);

    // bypass clears the failure, and the search after it runs on a live carrier
    bypass = 1'b1;
    hold_bypass("bypass after a failed search", 4);
    tank_starts = '1;
    bypass = 1'b0;
    await_search("search after a failed one", 1'b0);

    // half periods of whole femtoseconds (the model's precision) and a reference 26 ppm slow
    // fit exactly 1808 and 1792 prescaled periods into the window, so both counts are exact
    // whatever the carrier phase and the tie is decided by the comparison alone.
    period_ps = 31250.828;
    listed(475e6, 467e6, 459e6, 0.5e15 / 1106224.0, 0.5e15 / 1116101.0, 440e6, 432e6, 425e6);
    search_case("tie between 011 and 100", 1'b1);

    // bypass after a search
    bypass = 1'b1;
    hold_bypass("bypass after done", 4);
    period_ps = NOMINAL_PERIOD_PS;

    // bypass from reset
    reset_into(1'b1, 3'b010, "bypass from reset");
    hold_bypass("bypass from reset", 64);

    // bypass during a search, then a fresh search
    spread(455e6, 0.016);
    load_table();
    reset_into(1'b0, 3'b000, "bypass during a search");
    repeat (SETTLE + WINDOW + WINDOW / 2) @(negedge clk_ref);
    check(tap_en === 1'b1, "bypass during a search: tap_en low before bypass");
    bypass = 1'b1;
    hold_bypass("bypass during a search", 4);

    spread(464e6, 0.012);
    load_table();
    bypass = 1'b0;
    await_search("search after bypass", 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #60e9;
    $fatal(1, "trim search bench ran past 60 ms");
  end

endmodule
