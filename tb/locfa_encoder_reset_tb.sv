`timescale 1ns / 1ps

module locfa_encoder_reset_tb;

  logic [16:0] t;
  logic        ckd;
  logic        pd;
  logic [3:0]  code;
  logic        unr;
  logic        ovr;
  logic        data_valid;

  int          samples = 0;
  int          unknown_outputs = 0;

  locfa_encoder dut (
    .t          (t),
    .ckd        (ckd),
    .pd         (pd),
    .code       (code),
    .unr        (unr),
    .ovr        (ovr),
    .data_valid (data_valid)
  );

  task automatic sample(input string when);
    logic [6:0] outputs;
    int count;
    outputs = {data_valid, ovr, unr, code};
    count = 0;
    for (int b = 0; b < 7; b++)
      if ($isunknown(outputs[b]))
        count++;
    samples++;
    unknown_outputs += count;
    if (count != 0)
      $display("%0d unknown outputs %b %s, at %0.3f ns", count, outputs, when, $realtime);
  endtask

  initial begin
    // every input unknown
    #5.0;

    pd = 1'b1;
    #0.1 sample("after pd, inputs unknown");

    // clock and decisions still unknown or moving under pd
    repeat (4) begin
      #0.9 ckd = 1'b0;
      #0.1 sample("under pd, ckd low, t unknown");
      #0.9 ckd = 1'bx;
      #0.1 sample("under pd, ckd unknown");
      #0.9 ckd = 1'b1;
      #0.1 sample("under pd, ckd high");
    end
    t = 17'h0003f;
    repeat (4) begin
      #0.9 ckd = 1'b0;
      #1.0 ckd = 1'b1;
      #0.1 sample("under pd, t known");
    end

    // release with known decisions and a running clock
    #0.4 pd = 1'b0;
    repeat (24) begin
      #0.5 ckd = 1'b0;
      #0.1 sample("after release");
      #0.9 ckd = 1'b1;
      #0.5;
    end
    if (data_valid !== 1'b1)
      $display("data_valid did not rise after release");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0 || data_valid !== 1'b1)
      $fatal(0);
  end

endmodule
