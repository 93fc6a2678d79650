// Offset trim search for one or more buffer channels, run once per cal_start pulse.
module cal_sar #(
    parameter int CHANNELS = 1
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  cal_start,
    input  logic                  range,
    input  logic [CHANNELS-1:0]   cmp,       // one comparator a channel
    output logic [5*CHANNELS-1:0] trim,      // channel n on trim[5n+4:5n]
    output logic                  fast,
    output logic                  sw_out,
    output logic                  sw_fb,
    output logic                  sw_cal,
    output logic                  sense_en,
    output logic                  busy,
    output logic                  done
);

  typedef enum logic [2:0] {
    DRIVE,
    OPEN,
    SHORT,
    SEARCH,
    RELEASE
  } step_t;

  localparam logic [4:0] MID_CODE = 5'b10000;

  step_t      step;
  step_t      step_next;
  logic [3:0] clocks;        // clock within a 16-clock step
  logic [4:0] trial_bit;     // one-hot, bit under test
  logic [2:0] start_sync;
  logic [1:0] start_busy;    // busy when each stage of start_sync was sampled
  logic       drive_q;
  logic       sense_q;

  // SYNCHRONISERS
  // A CAL_START edge sampled while busy leaves the synchroniser after busy falls, so busy travels
  // beside it and such an edge is dropped rather than starting a second calibration.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      start_busy <= '0;
    end else begin
      start_sync <= {start_sync[1:0], cal_start};
      start_busy <= {start_busy[0], busy};
    end
  end

  wire start_edge = start_sync[1] & ~start_sync[2] & ~start_busy[1];
  wire last_clock = (clocks == 4'd15);
  wire last_bit   = last_clock & trial_bit[0];

  // STEP SEQUENCE
  always_comb begin
    step_next = step;
    case (step)
      DRIVE:   if (start_edge) step_next = OPEN;
      OPEN:    step_next = SHORT;
      SHORT:   if (last_clock) step_next = SEARCH;
      SEARCH:  if (last_bit) step_next = RELEASE;
      RELEASE: step_next = DRIVE;
      default: step_next = DRIVE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step   <= DRIVE;
      clocks <= '0;
    end else begin
      step   <= step_next;
      clocks <= (step == SHORT || step == SEARCH) ? clocks + 4'd1 : 4'd0;
    end
  end

  // SUCCESSIVE APPROXIMATION
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      trial_bit <= '0;
    else if (step == DRIVE && start_edge)
      trial_bit <= MID_CODE;
    else if (step == SEARCH && last_clock)
      trial_bit <= trial_bit >> 1;
  end

  // Every channel has its own synchroniser and code, and all of them follow trial_bit.
  // A bit stays set while cmp still reads the amplifier high (under-trimmed),
  // then the next lower bit is tried.
  for (genvar channel = 0; channel < CHANNELS; channel++) begin : search
    logic [1:0] cmp_sync;
    logic [4:0] code;
    wire        under_trim = cmp_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        cmp_sync <= '0;
      else
        cmp_sync <= {cmp_sync[0], cmp[channel]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        code <= MID_CODE;
      else if (step == DRIVE && start_edge)
        code <= MID_CODE;
      else if (step == SEARCH && last_clock)
        code <= (under_trim ? code : code & ~trial_bit) | (trial_bit >> 1);
    end

    assign trim[5*channel +: 5] = code;
  end

  // SWITCH AND STATUS FLOPS
  // sw_out and sw_fb share one flop, as do sw_cal and sense_en, so each pair
  // switches together and the feedback never closes without the column.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      drive_q <= 1'b1;
      sense_q <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
    end else begin
      drive_q <= (step_next == DRIVE);
      sense_q <= (step_next == SHORT || step_next == SEARCH);
      busy    <= (step_next != DRIVE);
      done    <= (step_next == DRIVE) && (step == RELEASE || done);
    end
  end

  assign sw_out   = drive_q;
  assign sw_fb    = drive_q;
  assign sw_cal   = sense_q;
  assign sense_en = sense_q;

  // RANGE reaches the bank through one OR gate, so the bank follows the pin
  // in drive and through reset without waiting for a clock.
  assign fast = range | busy;

endmodule
