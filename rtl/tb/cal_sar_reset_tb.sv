// Reset test of cal_sar: every output known once reset is asserted and the inputs are driven.
`timescale 1ns/1ps

module cal_sar_reset_tb #(
    parameter int CHANNELS = 1
);

  localparam real PERIOD       = 1000.0;  // ns, 1 MHz
  localparam int  RESET_CLOCKS = 4;
  localparam int  RUN_CLOCKS   = 120;     // a whole search fits
  localparam int  CODE_BITS    = 5 * CHANNELS;
  localparam int  OUTPUT_BITS  = CODE_BITS + 7;

  // Channels past the first take the opposite CMP level on every other channel.
  localparam logic [CHANNELS-1:0] CMP_PATTERN = CHANNELS'({16{2'b10}});

  logic       clk;
  logic       rst_n;
  logic       cal_start;
  logic       range;
  logic [CHANNELS-1:0]  cmp;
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

  wire [OUTPUT_BITS-1:0] outputs = {trim, fast, sw_out, sw_fb, sw_cal, sense_en, busy, done};

  int  samples = 0;
  int  unknowns = 0;
  bit  sampling = 1'b0;
  bit  clock_running = 1'b0;
  int  case_index;
  int  clock_index;

  // SAMPLING
  function automatic string output_name(input int index);
    if (index >= 7) return $sformatf("trim[%0d]", index - 7);
    case (index)
      6: return "fast";
      5: return "sw_out";
      4: return "sw_fb";
      3: return "sw_cal";
      2: return "sense_en";
      1: return "busy";
      default: return "done";
    endcase
  endfunction

  task automatic sample(input string where);
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      samples++;
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        unknowns++;
        $display("UNKNOWN: %t: %s=%b in case %0d, %s", $realtime, output_name(index), outputs[index],
                 case_index, where);
      end
    end
  endtask

  always @(outputs) begin
    #0;
    if (sampling) sample($sformatf("change at clock %0d", clock_index));
  end

  // CLOCK
  always begin
    #(PERIOD / 2);
    if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // ONE CASE
  // Inputs and clock go unknown, reset is asserted while they are, then the inputs take the
  // case's levels. After release, the activity pattern runs: 0 holds the levels, 1 pulses
  // cal_start and moves cmp and range off the clock grid.
  task automatic run_case(input logic [2:0] levels, input int pattern);
    sampling = 1'b0;
    clock_running = 1'b0;
    clk = 1'bx;
    cal_start = 1'bx;
    range = 1'bx;
    cmp = 1'bx;
    #(3 * PERIOD);
    rst_n = 1'bx;
    #(PERIOD);
    rst_n = 1'b0;
    #(PERIOD);

    {cal_start, range} = levels[2:1];
    cmp = {CHANNELS{levels[0]}} ^ CMP_PATTERN;
    #(PERIOD / 4);
    sampling = 1'b1;
    clock_index = -RESET_CLOCKS;
    sample("reset, clock stopped");
    clk = 1'b0;
    clock_running = 1'b1;
    repeat (RESET_CLOCKS) begin
      @(negedge clk);
      sample($sformatf("reset, clock %0d", clock_index));
      clock_index++;
    end

    #(PERIOD / 4);
    rst_n = 1'b1;
    for (clock_index = 0; clock_index < RUN_CLOCKS; clock_index++) begin
      @(negedge clk);
      sample($sformatf("clock %0d", clock_index));
      if (pattern == 1) begin
        if (clock_index == 2) cal_start = 1'b1;
        if (clock_index == 5) cal_start = 1'b0;
        if (clock_index % 7 == 3) #(PERIOD * 0.31) cmp = ~cmp;
        if (clock_index % 23 == 11) #(PERIOD * 0.13) range = ~range;
      end
    end
    sampling = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 3, " ns", 0);
    case_index = 0;
    for (int pattern = 0; pattern < 2; pattern++)
      for (int levels = 0; levels < 8; levels++) begin
        run_case(levels[2:0], pattern);
        case_index++;
      end
    $display("channels = %0d", CHANNELS);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
