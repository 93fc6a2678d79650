// Self-checking testbench of cal_sar around a behavioural model of the comparator.
`timescale 1ns/1ps

module cal_sar_tb #(
    parameter int CHANNELS = 1
);

  localparam real PERIOD         = 1000.0;  // ns, 1 MHz
  localparam real STEP_UV        = 1060.0;  // one LSB, fast range at tt
  localparam real TYPICAL_NS     = 2300.0;
  localparam int  BITS           = 5;
  localparam int  OPEN_CLOCKS    = 1;
  localparam int  SHORT_CLOCKS   = 16;
  localparam int  BIT_CLOCKS     = 16;
  localparam int  RELEASE_CLOCKS = 1;
  localparam int  SYNC_STAGES    = 2;
  localparam int  START_CLOCKS   = 3;       // CAL_START edge to busy, through the synchroniser
  localparam int  AFTER_CLOCKS   = 6;       // drive clocks watched after done
  localparam int  RESET_CLOCKS   = 3;
  localparam int  MAX_CLOCKS     = 2000000;
  localparam int  CODE_BITS      = 5 * CHANNELS;

  // clock counts from the edge where busy rises
  localparam int SHORT_FROM   = OPEN_CLOCKS;
  localparam int SEARCH_FROM  = SHORT_FROM + SHORT_CLOCKS;
  localparam int RELEASE_FROM = SEARCH_FROM + BITS * BIT_CLOCKS;
  localparam int DRIVE_FROM   = RELEASE_FROM + RELEASE_CLOCKS;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_start = 1'b0;
  logic       range = 1'b0;
  wire  [CHANNELS-1:0]  cmp;
  wire  [CODE_BITS-1:0] trim;
  wire        fast;
  wire        sw_out;
  wire        sw_fb;
  wire        sw_cal;
  wire        sense_en;
  wire        busy;
  wire        done;

  cal_sar #(
      .CHANNELS(CHANNELS)
  ) dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .cal_start(cal_start),
      .range    (range),
      .cmp      (cmp),
      .trim     (trim),
      .fast     (fast),
      .sw_out   (sw_out),
      .sw_fb    (sw_fb),
      .sw_cal   (sw_cal),
      .sense_en (sense_en),
      .busy     (busy),
      .done     (done)
  );

  int checks = 0;
  int failures = 0;
  int clocks = 0;
  bit watching = 1'b0;
  int seed = 1;

  // REPORTING
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %t: %s", $realtime, what);
    end
  endtask

  task automatic finish_run;
    $display("channels = %0d", CHANNELS);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // CLOCK
  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    clocks++;
    if (clocks > MAX_CLOCKS) begin
      check(1'b0, $sformatf("clock limit of %0d reached", MAX_CLOCKS));
      finish_run();
    end
  end

  // COMPARATOR MODELS
  // The trim moves the amplifier's level by one step a code. The half step sits on ITRN while
  // sense_en is high and on ITRP in drive, a quarter step either side of the code's centre.
  real  offsets_uv[CHANNELS];
  real  residues_uv[CHANNELS];
  real  delay_ns = TYPICAL_NS;
  logic [CHANNELS-1:0] model_cmp = '0;
  logic [CHANNELS-1:0] probe_cmp = '0;
  bit   probing = 1'b0;

  function automatic real trim_shift(input int code, input bit sensing);
    return STEP_UV * (code - 15.5) + (sensing ? -STEP_UV / 4 : STEP_UV / 4);
  endfunction

  // Each channel's offset is the case's offset plus a whole number of steps, so every channel
  // meets the same position against its search levels. At the case offset 0 the second channel
  // sits below the trim range and the seventh above it.
  function automatic int spread_steps(input int channel);
    if (CHANNELS == 1) return 0;
    case (channel % 8)
      1: return -23;
      2: return 5;
      3: return -9;
      4: return 12;
      5: return -4;
      6: return 26;
      7: return 8;
      default: return 0;
    endcase
  endfunction

  function automatic real channel_offset(input real offset, input int channel);
    return offset + STEP_UV * spread_steps(channel);
  endfunction

  task automatic set_offsets(input real offset);
    for (int channel = 0; channel < CHANNELS; channel++)
      offsets_uv[channel] = channel_offset(offset, channel);
  endtask

  initial set_offsets(0.0);

  // Non-blocking with an intra-assignment delay keeps every scheduled change, so CMP follows
  // the trim with a pure transport delay, asynchronous to the clock.
  for (genvar channel = 0; channel < CHANNELS; channel++) begin : comparator
    always @(offsets_uv[channel] or trim or sense_en)
      residues_uv[channel] = offsets_uv[channel] - trim_shift(trim[5*channel +: 5], sense_en === 1'b1);

    always @(residues_uv[channel] or sense_en)
      model_cmp[channel] <= #(delay_ns) (sense_en === 1'b1) && (residues_uv[channel] > 0.0);
  end

  assign cmp = probing ? probe_cmp : model_cmp;

  // SWITCH RULES
  // Each check waits one delta (#0), so both switch flops of an edge have landed.
  always @(sw_out or sw_fb or sw_cal) begin
    #0;
    if (watching) begin
      check(!(sw_fb !== 1'b0 && sw_out !== 1'b1),
            $sformatf("sw_fb=%b while sw_out=%b", sw_fb, sw_out));
      check(!(sw_fb !== 1'b0 && sw_cal !== 1'b0),
            $sformatf("sw_fb=%b together with sw_cal=%b", sw_fb, sw_cal));
    end
  end

  // FAST
  always @(fast or range or busy or sw_out) begin
    #0;
    if (watching) begin
      if (busy !== 1'b0 || sw_out !== 1'b1)
        check(fast === 1'b1, $sformatf("fast=%b during a calibration (busy=%b sw_out=%b range=%b)",
                                       fast, busy, sw_out, range));
      else
        check(fast === range, $sformatf("fast=%b in drive with range=%b", fast, range));
    end
  end

  // RANGE TOGGLING
  bit range_toggling = 1'b0;

  initial forever begin
    #(37.0 + $unsigned($random(seed)) % 2900);
    if (range_toggling) range = ~range;
  end

  // EXPECTED BEHAVIOUR
  function automatic int expected_code(input real offset);
    int code = 0;
    for (int trial = 0; trial < 32; trial++)
      if (trim_shift(trial, 1'b1) < offset) code = trial;
    return code;
  endfunction

  function automatic logic [CODE_BITS-1:0] expected_codes(input real offset);
    logic [CODE_BITS-1:0] codes;
    for (int channel = 0; channel < CHANNELS; channel++)
      codes[5*channel +: 5] = expected_code(channel_offset(offset, channel));
    return codes;
  endfunction

  function automatic bit inside_range(input real offset);
    return offset > trim_shift(0, 1'b1) && offset <= trim_shift(31, 1'b1) + STEP_UV;
  endfunction

  // sw_out sw_fb sw_cal sense_en busy done, clock n after busy rises
  function automatic logic [5:0] step_outputs(input int n);
    if (n < SHORT_FROM) return 6'b000010;
    if (n < RELEASE_FROM) return 6'b001110;
    if (n < DRIVE_FROM) return 6'b000010;
    return 6'b110001;
  endfunction

  function automatic logic [4:0] step_trim(input int n, input int code);
    int bit_index;
    if (n < SEARCH_FROM) return 5'b10000;
    if (n >= RELEASE_FROM) return code;
    bit_index = BITS - 1 - (n - SEARCH_FROM) / BIT_CLOCKS;
    return ((code >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
  endfunction

  function automatic logic [CODE_BITS-1:0] step_trims(input int n, input logic [CODE_BITS-1:0] codes);
    logic [CODE_BITS-1:0] trims;
    for (int channel = 0; channel < CHANNELS; channel++)
      trims[5*channel +: 5] = step_trim(n, codes[5*channel +: 5]);
    return trims;
  endfunction

  // edge after sense_en rises whose CMP decides each bit, through the synchroniser
  function automatic int probe_code(input int edge_index);
    int code = 0;
    for (int index = 0; index < BITS; index++)
      if (edge_index == SHORT_CLOCKS + BIT_CLOCKS * (index + 1) - SYNC_STAGES)
        code = 1 << (BITS - 1 - index);
    return code;
  endfunction

  // CALIBRATION
  // One search from a CAL_START pulse, checked clock by clock against the step table. A second
  // pulse can be given at clock extra_start, one channel's CMP can be driven high around one edge
  // (probe_edge) with every CMP taken from the probe in place of the models, and RANGE can toggle
  // throughout.
  task automatic calibrate(input real offset, input logic [CODE_BITS-1:0] expected, input string label,
                           input int extra_start, input int probe_edge, input int probe_channel,
                           input bit toggle_range, output logic [CODE_BITS-1:0] result);
    int waited;
    logic [CODE_BITS-1:0] previous_trim;
    logic previous_done;
    logic [5:0] want;
    string mismatch;
    string where;
    real channel_uv;

    @(negedge clk);
    set_offsets(offset);
    probing = probe_edge >= 0;
    probe_cmp = '0;
    range_toggling = toggle_range;
    previous_trim = trim;
    previous_done = done;
    mismatch = "";

    // start
    cal_start = 1'b1;
    waited = 0;
    while (busy !== 1'b1 && waited <= START_CLOCKS) begin
      @(negedge clk);
      waited++;
      if (waited == 2) cal_start = 1'b0;
      if (busy !== 1'b1 && mismatch == ""
          && ({sw_out, sw_fb, sw_cal, sense_en, busy, done} !== {5'b11000, previous_done}
              || trim !== previous_trim))
        mismatch = $sformatf("outputs %b%b%b%b%b%b trim %b before busy rose",
                             sw_out, sw_fb, sw_cal, sense_en, busy, done, trim);
    end
    cal_start = 1'b0;
    check(busy === 1'b1, $sformatf("%s: busy not high within %0d clocks of cal_start", label, START_CLOCKS));
    if (busy !== 1'b1) begin
      range_toggling = 1'b0;
      probing = 1'b0;
      result = trim;
      return;
    end

    // step table
    for (int n = 0; n < DRIVE_FROM + AFTER_CLOCKS; n++) begin
      if (n > 0) @(negedge clk);
      want = step_outputs(n);
      if (mismatch == "" && ({sw_out, sw_fb, sw_cal, sense_en, busy, done} !== want
                             || trim !== step_trims(n, expected)
                             || (n < DRIVE_FROM && fast !== 1'b1)))
        mismatch = $sformatf("clock %0d: outputs %b%b%b%b%b%b trim %b fast %b, expected %b trim %b fast 1",
                             n, sw_out, sw_fb, sw_cal, sense_en, busy, done, trim, fast,
                             want, step_trims(n, expected));
      if (n == extra_start) cal_start = 1'b1;
      if (n == extra_start + 2) cal_start = 1'b0;
      probe_cmp[probe_channel] = (n == probe_edge);
    end
    check(mismatch == "", $sformatf("%s: step table, %s", label, mismatch));

    // each channel's code
    result = trim;
    for (int channel = 0; channel < CHANNELS; channel++) begin
      if (CHANNELS == 1)
        where = label;
      else
        where = $sformatf("%s, channel %0d", label, channel);
      channel_uv = offsets_uv[channel];
      check(trim[5*channel +: 5] === expected[5*channel +: 5],
            $sformatf("%s: code %b, expected %b", where, trim[5*channel +: 5], expected[5*channel +: 5]));
      if (probe_edge < 0 && inside_range(channel_uv))
        check(residues_uv[channel] <= STEP_UV / 2 && residues_uv[channel] >= -STEP_UV / 2,
              $sformatf("%s: drive residue %.1f uV beyond half a step", where, residues_uv[channel]));
      if (probe_edge < 0 && channel_uv <= trim_shift(0, 1'b1))
        check(trim[5*channel +: 5] === 5'd0,
              $sformatf("%s: code %b below the range, expected 00000", where, trim[5*channel +: 5]));
      if (probe_edge < 0 && channel_uv > trim_shift(31, 1'b1) + STEP_UV)
        check(trim[5*channel +: 5] === 5'd31,
              $sformatf("%s: code %b above the range, expected 11111", where, trim[5*channel +: 5]));
    end

    range_toggling = 1'b0;
    probing = 1'b0;
  endtask

  task automatic calibrate_at(input real offset, input string label, input bit toggle_range);
    logic [CODE_BITS-1:0] result;
    calibrate(offset, expected_codes(offset), label, -1, -1, 0, toggle_range, result);
  endtask

  // RESET
  task automatic expect_reset_state(input string label);
    check({sw_out, sw_fb, sw_cal, sense_en, busy, done} === 6'b110000 && trim === {CHANNELS{5'b10000}}
          && fast === range,
          $sformatf("%s: outputs %b%b%b%b%b%b trim %b fast %b range %b, expected 110000 trim 10000 fast=range",
                    label, sw_out, sw_fb, sw_cal, sense_en, busy, done, trim, fast, range));
  endtask

  // Reset asserted at clock "at" after busy rises (-1 in drive after done, -2 in drive while the
  // start pulse is still in the synchroniser), lag ns after that clock's falling edge.
  task automatic reset_during(input int at, input real lag, input string label);
    int waited;
    int n;

    calibrate_at(-4321.0, {label, ", search before"}, 1'b0);
    range_toggling = 1'b1;
    set_offsets(6789.0);
    @(negedge clk);

    if (at == -2) begin
      cal_start = 1'b1;
      @(negedge clk);
    end else if (at >= 0) begin
      cal_start = 1'b1;
      waited = 0;
      while (busy !== 1'b1 && waited <= START_CLOCKS) begin
        @(negedge clk);
        waited++;
        if (waited == 2) cal_start = 1'b0;
      end
      check(busy === 1'b1, $sformatf("%s: busy not high within %0d clocks of cal_start", label, START_CLOCKS));
      cal_start = 1'b0;
      for (n = 0; n < at; n++) @(negedge clk);
    end

    #(lag);
    rst_n = 1'b0;
    cal_start = 1'b0;
    #1;
    expect_reset_state({label, ", at assertion"});
    for (n = 0; n < RESET_CLOCKS; n++) begin
      @(negedge clk);
      expect_reset_state($sformatf("%s, clock %0d of reset", label, n));
    end

    #(PERIOD / 4);
    rst_n = 1'b1;
    for (n = 0; n < START_CLOCKS + 2; n++) begin
      @(negedge clk);
      expect_reset_state($sformatf("%s, clock %0d after reset", label, n));
    end
    range_toggling = 1'b0;

    calibrate_at(1234.5, {label, ", search after"}, 1'b0);
  endtask

  // SEQUENCE
  real offset;
  real delays[3];
  logic [CODE_BITS-1:0] reference;
  logic [CODE_BITS-1:0] result;
  logic [CODE_BITS-1:0] probed;
  int positions[$];
  int channel;

  initial begin
    $timeformat(-9, 3, " ns", 0);

    #(PERIOD / 4);
    rst_n = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    watching = 1'b1;
    repeat (2) @(negedge clk);

    // every channel at its own offset, two of them beyond the trim range
    if (CHANNELS > 1)
      calibrate_at(0.0, "offset 0 uV, each channel at its own", 1'b0);

    // offsets across and beyond the trim range, at a typical read-out delay and with the change
    // of CMP 20 ps either side of a clock edge
    delays[0] = TYPICAL_NS;
    delays[1] = 13 * PERIOD + 0.02;
    delays[2] = 14 * PERIOD - 0.02;
    foreach (delays[index]) begin
      delay_ns = delays[index];
      for (int step = 0; step <= 232; step++) begin
        offset = -20000.0 + 173.0 * step;
        calibrate_at(offset, $sformatf("offset %.1f uV, delay %.2f ns", offset, delay_ns), step % 3 == 0);
      end
    end
    delay_ns = TYPICAL_NS;
    calibrate_at(-60000.0, "offset -60000 uV", 1'b1);
    calibrate_at(60000.0, "offset 60000 uV", 1'b1);

    // each search level, 2 uV either side
    for (int code = 0; code < 32; code++) begin
      calibrate_at(trim_shift(code, 1'b1) - 2.0, $sformatf("2 uV under the level of code %0d", code), 1'b0);
      calibrate_at(trim_shift(code, 1'b1) + 2.0, $sformatf("2 uV over the level of code %0d", code), 1'b0);
    end

    // decision clock of each bit
    // The probe takes the channels in turn, and every other channel's CMP stays low.
    for (int edge_index = 0; edge_index < DRIVE_FROM; edge_index++) begin
      channel = edge_index % CHANNELS;
      probed = '0;
      probed[5*channel +: 5] = probe_code(edge_index);
      calibrate(0.0, probed, $sformatf("CMP %0d high around edge %0d after sense_en", channel, edge_index),
                -1, edge_index, channel, 1'b0, result);
    end

    // CAL_START while busy
    // The last two positions rise while busy but leave the synchroniser after busy falls.
    positions = '{0, 1, 9, SEARCH_FROM - 1, SEARCH_FROM, 24, 40, 56, 72, 88, RELEASE_FROM - SYNC_STAGES,
                 RELEASE_FROM - 1, RELEASE_FROM};
    foreach (positions[index]) begin
      offset = 3217.0 - 911.0 * index;
      calibrate(offset, expected_codes(offset), $sformatf("offset %.1f uV, reference", offset),
                -1, -1, 0, 1'b0, reference);
      calibrate(offset, expected_codes(offset),
                $sformatf("offset %.1f uV, cal_start again at clock %0d", offset, positions[index]),
                positions[index], -1, 0, 1'b0, result);
      check(result === reference, $sformatf("cal_start at clock %0d changed the code from %b to %b",
                                            positions[index], reference, result));
    end

    // reset in every step
    positions = '{-1, -2, 0, SHORT_FROM, SHORT_FROM + 8, SEARCH_FROM - 1};
    for (int index = 0; index < BITS; index++) begin
      positions.push_back(SEARCH_FROM + BIT_CLOCKS * index);
      positions.push_back(SEARCH_FROM + BIT_CLOCKS * index + 7);
      positions.push_back(SEARCH_FROM + BIT_CLOCKS * index + BIT_CLOCKS - 1);
    end
    positions.push_back(RELEASE_FROM);
    foreach (positions[index]) begin
      reset_during(positions[index], PERIOD / 4, $sformatf("reset at clock %0d", positions[index]));
      reset_during(positions[index], PERIOD / 2 - 0.02,
                   $sformatf("reset 20 ps before the edge after clock %0d", positions[index]));
      reset_during(positions[index], PERIOD / 2 + 0.02,
                   $sformatf("reset 20 ps after the edge after clock %0d", positions[index]));
    end

    finish_run();
  end

endmodule
