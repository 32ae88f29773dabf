// tvn_logic with one input and one output vector for ngspice d_cosim

// Icarus needs a time unit to follow the SPICE time.
`timescale 1ps / 1ps

module tvn_logic_cosim (
  input  logic [26:0] din,
  output logic [23:0] dout
);

  tvn_logic u_logic (
    .clk_log    (din[0]),
    .ref_clk    (din[1]),
    .rst_n      (din[2]),
    .early      (din[3]),
    .phase      (din[6:4]),
    .warm_start (din[7]),
    .warm_coarse(din[12:8]),
    .warm_fine  (din[18:13]),
    .warm_trim  (din[26:19]),
    .coarse     (dout[4:0]),
    .fine       (dout[10:5]),
    .trim       (dout[18:11]),
    .inj_en     (dout[19]),
    .sync_req   (dout[20]),
    .state      (dout[23:21])
  );

endmodule
