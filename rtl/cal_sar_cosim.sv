// Icarus top that packs cal_sar's pins into one vector each way for d_cosim.
`timescale 1ns/1ps

module cal_sar_cosim (
    input  wire [4:0]  pins_in,   // MSB first: clk rst_n cal_start range cmp
    output wire [11:0] pins_out   // MSB first: trim[4:0] fast sw_out sw_fb sw_cal sense_en busy done
);

  // d_cosim hands a vector over MSB first, so the first node in the
  // instance's bracket list is bit 4 of pins_in and bit 11 of pins_out.
  cal_sar logic_core (
      .clk      (pins_in[4]),
      .rst_n    (pins_in[3]),
      .cal_start(pins_in[2]),
      .range    (pins_in[1]),
      .cmp      (pins_in[0]),
      .trim     (pins_out[11:7]),
      .fast     (pins_out[6]),
      .sw_out   (pins_out[5]),
      .sw_fb    (pins_out[4]),
      .sw_cal   (pins_out[3]),
      .sense_en (pins_out[2]),
      .busy     (pins_out[1]),
      .done     (pins_out[0])
  );

endmodule
