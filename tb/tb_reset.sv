`timescale 1ps / 1fs

module tb_reset;

  localparam real PERIOD_PS = 31250.0;
  localparam real CARRIER_HALF_PS = 1111.111;
  localparam int RESET_CLOCKS = 8;
  localparam int AFTER_CLOCKS = 160;
  localparam int CASES = 6;

  // cases: bypass low in the first three and high in the rest, each with the carrier held x,
  // toggling, or x until halfway through the reset and toggling after; case 0 pins lowest
  localparam logic [CASES-1:0] BYPASS = 6'b111000;
  localparam logic [3*CASES-1:0] PINS = {3'b000, 3'b010, 3'b101, 3'b111, 3'b010, 3'b101};

  logic clk_ref = 1'b0;
  logic tx_data = 1'b0;
  logic window = 1'b0;
  int   unknown_outputs = 0;
  int   samples = 0;

  always #(PERIOD_PS / 2.0) clk_ref = ~clk_ref;
  always #(PERIOD_PS * 1.3) tx_data = ~tx_data;

  function automatic int unknown_bits(input logic [6:0] value);
    int count = 0;
    for (int index = 0; index < 7; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  for (genvar index = 0; index < CASES; index++) begin : test_case
    localparam int CARRIER = index % 3;

    logic       rst_n;
    logic       bypass = BYPASS[index];
    logic [2:0] trim_pin = PINS[3*index +: 3];
    logic       carrier;
    logic       data;
    logic       tap_en;
    logic [2:0] trim;
    logic       done;
    logic       fail;

    trim_search dut (.*);

    initial begin
      carrier = 1'bx;
      if (CARRIER == 1) carrier = 1'b0;
      if (CARRIER == 2) begin
        @(posedge window);
        #(PERIOD_PS * RESET_CLOCKS / 2.0) carrier = 1'b0;
      end
      if (CARRIER != 0)
        forever #(CARRIER_HALF_PS) carrier = ~carrier;
    end

    // start from x, so the asynchronous reset sees a falling edge
    initial begin
      rst_n = 1'bx;
      @(posedge window);
      rst_n = 1'b0;
      repeat (RESET_CLOCKS) @(negedge clk_ref);
      #(PERIOD_PS * 0.3) rst_n = 1'b1;
    end

    // sample once the reset is asserted, then at every falling reference edge
    task automatic sample;
      int unknown = unknown_bits({data, tap_en, trim, done, fail});
      samples++;
      if (unknown != 0) begin
        unknown_outputs += unknown;
        $display({"unknown output in case %0d at %0t: data %b tap_en %b trim %b done %b",
                  " fail %b rst_n %b"}, index, $realtime, data, tap_en, trim, done, fail, rst_n);
      end
    endtask

    initial begin
      @(posedge window);
      #1 sample();
    end

    always @(negedge clk_ref)
      if (window) sample();
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #(PERIOD_PS * 3.6);
    window = 1'b1;
    repeat (RESET_CLOCKS + AFTER_CLOCKS) @(negedge clk_ref);
    window = 1'b0;

    if (samples < CASES * (RESET_CLOCKS + AFTER_CLOCKS))
      $fatal(1, "reset test took only %0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
