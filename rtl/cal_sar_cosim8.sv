// Icarus top that packs the eight-channel cal_sar's pins into vectors for d_cosim.
`timescale 1ns/1ps

module cal_sar_cosim8 (
    input  wire [11:0] pins_in,    // MSB first: clk rst_n cal_start range cmp[7:0]
    output wire [19:0] codes_high, // MSB first: trim[39:20], channels 7 to 4
    output wire [26:0] pins_out    // MSB first: trim[19:0] fast sw_out sw_fb sw_cal sense_en busy done
);

  // ngspice's Icarus shim keeps one 32-bit word a port and hangs on a wider one, so the 47
  // outputs take two ports. It numbers them in declaration order, which makes them one list in
  // the d_cosim instance, MSB first: bit 19 of codes_high is its first node and bit 0 of
  // pins_out its last. Channel n's code is trim[5n+4:5n].
  wire [39:0] trim;

  cal_sar #(
      .CHANNELS(8)
  ) logic_core (
      .clk      (pins_in[11]),
      .rst_n    (pins_in[10]),
      .cal_start(pins_in[9]),
      .range    (pins_in[8]),
      .cmp      (pins_in[7:0]),
      .trim     (trim),
      .fast     (pins_out[6]),
      .sw_out   (pins_out[5]),
      .sw_fb    (pins_out[4]),
      .sw_cal   (pins_out[3]),
      .sense_en (pins_out[2]),
      .busy     (pins_out[1]),
      .done     (pins_out[0])
  );

  assign codes_high     = trim[39:20];
  assign pins_out[26:7] = trim[19:0];

endmodule
