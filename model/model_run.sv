`timescale 1ps / 1fs

// runs tx_model on a list of data edges and records its outputs
module model_run;

  parameter real STEP_S = 50e-12;
  parameter int DECIMATE = 1;

  logic       data = 1'b0;
  logic [2:0] trim = 3'd4;
  real        envelope_v;
  real        rf_v;
  real        supply_a;
  logic       carrier;

  tx_model #(.STEP_S(STEP_S)) model (
    .data(data), .trim(trim), .tap_en(1'b0), .envelope_v(envelope_v), .rf_v(rf_v), .supply_a(supply_a),
    .carrier(carrier)
  );

  string stimulus_name;
  string record_name;
  integer stimulus;
  integer record;
  integer code;
  real stop_s;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("record=%s", record_name)
        || !$value$plusargs("stop_s=%f", stop_s) || !$value$plusargs("code=%d", code)) begin
      $display("error: model_run needs +stimulus= +record= +stop_s= +code=");
      $fatal(1);
    end
    trim = code[2:0];
    stimulus = $fopen(stimulus_name, "r");
    record = $fopen(record_name, "w");
    if (stimulus == 0 || record == 0) begin
      $display("error: cannot open %s or %s", stimulus_name, record_name);
      $fatal(1);
    end
    $fwrite(record, "time data envelope rf supply\n");
  end

  // data edges: one "time_s level" pair a line
  initial begin : drive
    real edge_s;
    integer level;
    #0;
    while ($fscanf(stimulus, "%f %d\n", edge_s, level) == 2) begin
      if (edge_s * 1e12 > $realtime) #(edge_s * 1e12 - $realtime);
      data = level[0];
    end
    if (!$feof(stimulus)) begin
      $display("error: unreadable line in %s", stimulus_name);
      $fatal(1);
    end
  end

  // samples half a step after each update of the model
  initial begin : sample
    #(STEP_S * 1e12 * 0.5);
    forever begin
      #(STEP_S * 1e12 * DECIMATE);
      $fwrite(record, "%.12e %0d %.6e %.6e %.6e\n", $realtime * 1e-12, data, envelope_v, rf_v, supply_a);
    end
  end

  initial begin
    #0;
    #(stop_s * 1e12);
    $fclose(record);
    $finish;
  end

endmodule
