module trim_search #(
  parameter int PRESCALE_BITS = 6,
  parameter int WINDOW = 8192,
  parameter int TARGET = 1800,
  parameter int SETTLE = 64,
  parameter int GAP = 2,
  parameter int COUNT_BITS = 12
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       bypass,
  input  logic [2:0] trim_pin,
  input  logic       carrier,
  input  logic       tx_data,
  output logic       data,
  output logic       tap_en,
  output logic [2:0] trim,
  output logic       done,
  output logic       fail
);

  // an eighth of the target is well outside the trim range at every corner, so only a dead or
  // wrong carrier is rejected
  localparam int LIMIT = TARGET / 8;

  // ripple prescaler
  logic [PRESCALE_BITS-1:0] stage;

  always_ff @(posedge carrier or negedge rst_n)
    if (!rst_n) stage[0] <= 1'b0;
    else stage[0] <= ~stage[0];

  for (genvar bit_index = 1; bit_index < PRESCALE_BITS; bit_index++) begin : ripple
    always_ff @(posedge stage[bit_index-1] or negedge rst_n)
      if (!rst_n) stage[bit_index] <= 1'b0;
      else stage[bit_index] <= ~stage[bit_index];
  end

  // prescaled carrier and bypass into the reference domain
  logic [2:0] carrier_sync;
  logic [1:0] bypass_sync;
  logic       carrier_edge;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      carrier_sync <= '0;
      bypass_sync <= 2'b11;
    end else begin
      carrier_sync <= {carrier_sync[1:0], stage[PRESCALE_BITS-1]};
      bypass_sync <= {bypass_sync[0], bypass};
    end

  assign carrier_edge = carrier_sync[1] & ~carrier_sync[2];

  // search
  typedef enum logic [1:0] {IDLE, QUIET, SETTLING, COUNTING} state_t;

  state_t                  state;
  struct packed {
    logic finished;
    logic force_on;
    logic keyed;
    logic trying;
    logic concluded;
    logic failed;
  } flags;
  logic                    nearer;
  logic                    kept;
  logic [2:0]              code;
  logic [2:0]              best_code;
  logic [COUNT_BITS-1:0]   count;
  logic [COUNT_BITS-1:0]   best_error;
  logic [COUNT_BITS-1:0]   error;
  logic [$clog2(WINDOW):0] timer;

  assign kept = best_error <= COUNT_BITS'(LIMIT);

  assign error = (count > COUNT_BITS'(TARGET)) ? count - COUNT_BITS'(TARGET)
                                               : COUNT_BITS'(TARGET) - count;

  // strictly nearer, so the lower code keeps a tie
  assign nearer = error < best_error;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      flags <= '0;
      code <= '0;
      best_code <= '0;
      best_error <= COUNT_BITS'(LIMIT + 1);
      count <= '0;
      timer <= '0;
    end else if (bypass_sync[1]) begin
      state <= IDLE;
      flags <= '0;
    end else begin
      case (state)
        IDLE:
          if (!flags.finished) begin
            state <= QUIET;
            flags.force_on <= 1'b1;
            code <= '0;
            best_error <= COUNT_BITS'(LIMIT + 1);
            timer <= '0;
          end

        // the carrier is stopped for GAP clocks on each side of every change of the trim pins,
        // because a switch node opened under a running carrier is pumped below ground and
        // overstresses its bias device
        QUIET: begin
          timer <= timer + 1'b1;

          // decide on the code just counted
          if (timer == 0 && flags.trying && nearer) begin
            best_error <= error;
            best_code <= code;
          end

          // next code, or the result
          if (timer == GAP - 1) begin
            if (!flags.trying) flags.trying <= 1'b1;
            else if (code == 3'd7) flags.concluded <= 1'b1;
            else code <= code + 1'b1;
          end

          if (timer == 2 * GAP - 1) begin
            timer <= '0;
            if (flags.concluded) begin
              state <= IDLE;
              flags.finished <= 1'b1;
              flags.force_on <= 1'b0;
              flags.failed <= !kept;
            end else begin
              state <= SETTLING;
              flags.keyed <= 1'b1;
            end
          end
        end

        SETTLING: begin
          count <= '0;
          timer <= timer + 1'b1;
          if (timer == SETTLE - 1) begin
            state <= COUNTING;
            timer <= '0;
          end
        end

        COUNTING: begin
          if (carrier_edge && count != '1) count <= count + 1'b1;
          timer <= timer + 1'b1;
          if (timer == WINDOW - 1) begin
            state <= QUIET;
            flags.keyed <= 1'b0;
            timer <= '0;
          end
        end
      endcase
    end

  // pins
  assign done = flags.finished;
  assign fail = flags.failed;
  assign trim = flags.concluded ? (kept ? best_code : trim_pin) : flags.trying ? code : trim_pin;
  assign tap_en = flags.force_on;
  assign data = flags.force_on ? flags.keyed : tx_data;

endmodule
