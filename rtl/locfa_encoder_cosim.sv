// vlnggen reorders the ports of the top module, so d_cosim sees one vector each way.
// The first node of a d_cosim vector drives the most significant bit.
//
//   din[18]     pd           dout[6]    data_valid
//   din[17]     ckd          dout[5]    ovr
//   din[16:0]   t[16:0]      dout[4]    unr
//                            dout[3:0]  code[3:0]

module locfa_encoder_cosim (
  input  logic [18:0] din,
  output logic [6:0]  dout
);

  locfa_encoder encoder (
    .t          (din[16:0]),
    .ckd        (din[17]),
    .pd         (din[18]),
    .code       (dout[3:0]),
    .unr        (dout[4]),
    .ovr        (dout[5]),
    .data_valid (dout[6])
  );

endmodule
