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
  int          failures = 0;
  bit          cleared = 1'b0;

  locfa_encoder dut (
    .t          (t),
    .ckd        (ckd),
    .pd         (pd),
    .code       (code),
    .unr        (unr),
    .ovr        (ovr),
    .data_valid (data_valid)
  );

  function automatic int unknown_bits();
    logic [6:0] outputs;
    int count;
    outputs = {data_valid, ovr, unr, code};
    count = 0;
    for (int b = 0; b < 7; b++)
      if ($isunknown(outputs[b]))
        count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int count;
    count = unknown_bits();
    samples++;
    unknown_outputs += count;
    if (count != 0)
      $display("%0d unknown outputs %b %s, at %0.3f ns", count, {data_valid, ovr, unr, code}, when,
               $realtime);
  endtask

  // any output that turns x or z after the first clear, between the samples too
  always @(posedge pd)
    cleared = 1'b1;

  always @(code or unr or ovr or data_valid)
    if (cleared) begin
      int count;
      #0;
      count = unknown_bits();
      unknown_outputs += count;
      if (count != 0)
        $display("%0d unknown outputs %b on a change, at %0.3f ns", count,
                 {data_valid, ovr, unr, code}, $realtime);
    end

  task automatic clock_cycles(input int count, input string when);
    repeat (count) begin
      #0.5 ckd = 1'b0;
      #0.1 sample(when);
      #0.9 ckd = 1'b1;
      #0.5;
    end
  endtask

  task automatic expect_valid(input string when);
    if (data_valid !== 1'b1) begin
      failures++;
      $display("data_valid low %s, at %0.3f ns", when, $realtime);
    end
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
    clock_cycles(24, "after release");
    expect_valid("24 cycles after release");

    // pd again in mid-run, the decisions unknown until release
    #0.3 pd = 1'b1;
    t = 'x;
    #0.1 sample("pd in mid-run, t unknown");
    clock_cycles(3, "under pd, clock running");
    t = 17'h01fff;
    #0.2 pd = 1'b0;
    clock_cycles(24, "after the second release");
    expect_valid("24 cycles after the second release");

    // 1 ns pulse across a falling edge
    #0.2 pd = 1'b1;
    #0.1 sample("1 ns pulse");
    #0.4 ckd = 1'b0;
    #0.5 pd = 1'b0;
    #0.1 sample("after the 1 ns pulse");
    #0.8 ckd = 1'b1;
    #0.5;
    clock_cycles(24, "after the 1 ns pulse");
    expect_valid("24 cycles after the 1 ns pulse");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", failures);
    if (unknown_outputs != 0 || failures != 0)
      $fatal(0);
  end

endmodule
