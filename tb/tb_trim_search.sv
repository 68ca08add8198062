`timescale 1ps / 1fs

module tb_trim_search;

  localparam int TARGET = 1800;
  localparam int WINDOW = 8192;
  localparam int SETTLE = 64;
  localparam int PRESCALE = 64;
  localparam int COUNT_MAX = 4095;
  localparam int SEARCH_CLOCKS = 8 * (SETTLE + WINDOW);
  localparam real NOMINAL_PERIOD_PS = 31250.0;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       bypass = 1'b0;
  logic [2:0] trim_pin = 3'b000;
  logic       force_on;
  logic [2:0] trim;
  logic       done;
  logic       carrier;
  real        envelope_v;
  real        rf_v;
  real        supply_a;

  real period_ps = NOMINAL_PERIOD_PS;
  real table_hz [0:7];
  int  failures = 0;
  int  carrier_edges = 0;

  always #(period_ps / 2.0) clk_ref = ~clk_ref;

  always @(posedge carrier) carrier_edges++;

  trim_search dut (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .bypass(bypass),
    .trim_pin(trim_pin),
    .carrier(carrier),
    .force_on(force_on),
    .trim(trim),
    .done(done)
  );

  tx_model #(.STEP_S(1e-9)) model (
    .data(force_on),
    .trim(trim),
    .tap_en(force_on),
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

  // expected codes from the table alone
  function automatic real exact_count(input int code);
    return table_hz[code] / PRESCALE * WINDOW * period_ps * 1e-12;
  endfunction

  // a window can catch one edge more or less than its exact count, so every code that some
  // such rounding lets win is accepted; with exact counts only the lower code of a tie is
  function automatic logic [7:0] acceptable_codes(input bit exact);
    real low_error [0:7];
    real high_error [0:7];
    real count;
    real low;
    real high;
    logic [7:0] codes;

    for (int code = 0; code < 8; code++) begin
      count = exact_count(code);
      if (exact) begin
        low = $floor(count + 0.5);
        high = low;
      end else begin
        low = $floor(count - 0.01);
        high = $ceil(count + 0.01);
      end
      if (low > COUNT_MAX) low = COUNT_MAX;
      if (high > COUNT_MAX) high = COUNT_MAX;
      high_error[code] = (high - TARGET > TARGET - low) ? high - TARGET : TARGET - low;
      if (low <= TARGET && high >= TARGET) low_error[code] = 0.0;
      else if (low > TARGET) low_error[code] = low - TARGET;
      else low_error[code] = TARGET - high;
    end

    codes = '0;
    for (int code = 0; code < 8; code++) begin
      codes[code] = 1'b1;
      for (int other = 0; other < 8; other++)
        if (other < code && !(low_error[code] < high_error[other])) codes[code] = 1'b0;
        else if (other > code && !(low_error[code] <= high_error[other])) codes[code] = 1'b0;
    end
    return codes;
  endfunction

  function automatic string code_list(input logic [7:0] codes);
    string text = "";
    for (int code = 0; code < 8; code++)
      if (codes[code]) text = {text, (text == "") ? "" : " or ", $sformatf("%03b", code[2:0])};
    return text;
  endfunction

  // searches
  task automatic reset_into(input logic bypass_level, input logic [2:0] pin, input string name);
    rst_n = 1'b0;
    bypass = bypass_level;
    trim_pin = pin;
    repeat (4) @(negedge clk_ref);
    check(force_on === 1'b0, {name, ": force_on not low in reset"});
    check(done === 1'b0, {name, ": done not low in reset"});
    check(trim === pin, $sformatf("%s: trim %03b in reset, pins at %03b", name, trim, pin));
    rst_n = 1'b1;
  endtask

  task automatic await_search(input string name, input logic [7:0] codes);
    int  clocks = 0;
    int  start_clock = -1;
    bit  dropped = 1'b0;
    bit  early_done = 1'b0;
    bit  moved = 1'b0;
    logic [2:0] kept;

    while (done !== 1'b1 && clocks < SEARCH_CLOCKS + 256) begin
      @(negedge clk_ref);
      clocks++;
      if (force_on === 1'b1 && start_clock < 0) start_clock = clocks;
      if (start_clock >= 0 && force_on !== 1'b1 && done !== 1'b1) dropped = 1'b1;
      if (done !== 1'b0 && done !== 1'b1) early_done = 1'b1;
    end

    check(start_clock >= 0 && start_clock <= 8,
          $sformatf("%s: force_on rose after %0d reference clocks", name, start_clock));
    check(!dropped, {name, ": force_on fell before done"});
    check(!early_done, {name, ": done unknown during the search"});
    check(done === 1'b1, $sformatf("%s: no done after %0d reference clocks", name, clocks));
    if (done === 1'b1) begin
      check(clocks >= SEARCH_CLOCKS && clocks <= SEARCH_CLOCKS + 64,
            $sformatf("%s: search took %0d reference clocks", name, clocks));
      check(known(trim) && codes[trim],
            $sformatf("%s: kept code %03b, expected %s", name, trim, code_list(codes)));
      kept = trim;

      // result holds against the pins
      for (int pin = 0; pin < 8 && !moved; pin++) begin
        trim_pin = pin[2:0];
        repeat (2) @(negedge clk_ref);
        moved = trim !== kept || done !== 1'b1 || force_on !== 1'b0;
        check(!moved, $sformatf("%s: after done, trim %03b done %b force_on %b with pins at %03b",
                                name, trim, done, force_on, trim_pin));
      end
    end
  endtask

  task automatic search_case(input string name, input bit exact);
    logic [7:0] codes;

    load_table();
    codes = acceptable_codes(exact);
    reset_into(1'b0, 3'b101, name);
    await_search(name, codes);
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
      wrong = trim !== trim_pin || force_on !== 1'b0 || done !== 1'b0;
      check(!wrong, $sformatf("%s: trim %03b force_on %b done %b with pins at %03b",
                              name, trim, force_on, done, trim_pin));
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

    // Half periods of whole femtoseconds (the model's precision) and a reference 26 ppm slow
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
    check(force_on === 1'b1, "bypass during a search: force_on low before bypass");
    bypass = 1'b1;
    hold_bypass("bypass during a search", 4);

    spread(464e6, 0.012);
    load_table();
    bypass = 1'b0;
    await_search("search after bypass", acceptable_codes(1'b0));

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #40e9;
    $fatal(1, "trim search bench ran past 40 ms");
  end

endmodule
