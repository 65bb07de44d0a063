`timescale 1ns / 1ps

module locfa_encoder_vectors_tb;

  localparam realtime APPLY = 0.2;
  localparam realtime FALL = 1.0;
  localparam realtime PRINT = 1.95;
  localparam realtime PERIOD = 2.0;

  logic [16:0] t = '0;
  logic        ckd = 1'b0;
  logic        pd = 1'b0;
  logic [3:0]  code;
  logic        unr;
  logic        ovr;
  logic        data_valid;

  string       vector_path;
  string       output_path;
  int          vector_file;
  int          output_file;
  int          cycles = 0;

  locfa_encoder dut (
    .t          (t),
    .ckd        (ckd),
    .pd         (pd),
    .code       (code),
    .unr        (unr),
    .ovr        (ovr),
    .data_valid (data_valid)
  );

  // one vector line per ckd cycle: decisions, then two pd settings with their
  // times in ps after the rising edge, each below the period
  task automatic run_cycle(input logic [16:0] value, input int first_level, input int first_ps,
                           input int second_level, input int second_ps);
    ckd = 1'b1;
    fork
      #(APPLY) t = value;
      #(first_ps / 1000.0) pd = first_level[0];
      #(second_ps / 1000.0) pd = second_level[0];
      #(FALL) ckd = 1'b0;
      #(PRINT) $fdisplay(output_file, "%0d %b %b %b %b", cycles, code, unr, ovr, data_valid);
      #(PERIOD);
    join
    cycles++;
  endtask

  initial begin
    logic [16:0] value;
    int first_level;
    int first_ps;
    int second_level;
    int second_ps;
    int fields;

    if (!$value$plusargs("vectors=%s", vector_path) || !$value$plusargs("outputs=%s", output_path))
      $fatal(1, "usage: +vectors=FILE +outputs=FILE");
    vector_file = $fopen(vector_path, "r");
    if (vector_file == 0)
      $fatal(1, "cannot read %s", vector_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0)
      $fatal(1, "cannot write %s", output_path);

    forever begin
      fields = $fscanf(vector_file, "%h %d %d %d %d\n", value, first_level, first_ps, second_level,
                       second_ps);
      if (fields == -1)
        break;
      if (fields != 5)
        $fatal(1, "vector %0d is not decisions and two pd settings", cycles);
      run_cycle(value, first_level, first_ps, second_level, second_ps);
    end

    $fdisplay(output_file, "end %0d", cycles);
    $fclose(output_file);
    $fclose(vector_file);
    $finish;
  end

endmodule
