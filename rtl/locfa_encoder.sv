module locfa_encoder #(
  // data_valid rises on the 16th falling ckd edge after pd falls (two synchroniser
  // edges, then WAKE_CYCLES). pd falls 0.1 to 1.5 ns after the PD pin, the gated ck
  // falls within 2 ns of that and ckd follows ck by up to 0.6 ns, so that edge lands
  // 30.1 to 34.1 ns after the pin. The 1.9 ns left under 36 ns covers clock-to-output
  // and the later release of a short pulse that the stretcher has widened.
  parameter int WAKE_CYCLES = 14
) (
  input  logic [16:0] t,
  input  logic        ckd,
  input  logic        pd,
  output logic [3:0]  code,
  output logic        unr,
  output logic        ovr,
  output logic        data_valid
);

  localparam int COUNT_BITS = $clog2(WAKE_CYCLES);
  localparam logic [COUNT_BITS-1:0] WAKE_LAST = COUNT_BITS'(WAKE_CYCLES - 1);

  logic [16:0]           sampled;
  logic [18:0]           padded;
  logic [16:0]           corrected;
  logic [3:0]            gray;
  logic [3:0]            code_next;
  logic                  release_meta;
  logic                  release_sync;
  logic [COUNT_BITS-1:0] wake_count;

  // capture while the hold latches are closed
  always_ff @(negedge ckd or posedge pd)
    if (pd)
      sampled <= '0;
    else
      sampled <= t;

  // majority correction
  assign padded = {1'b0, sampled, 1'b1};

  assign corrected = (padded[16:0] & padded[17:1]) | (padded[17:1] & padded[18:2])
                   | (padded[16:0] & padded[18:2]);

  // gray read-out
  // Each corrected bit feeds one gray bit. Two bubbles that survive the majority then
  // move the code by no more than their distance from the edge, where an or-rom of the
  // one-to-zero lines names a code up to half the range away.
  assign gray[3] = corrected[8];
  assign gray[2] = corrected[4] & ~corrected[12];
  assign gray[1] = (corrected[2] & ~corrected[6]) | (corrected[10] & ~corrected[14]);
  assign gray[0] = (corrected[1] & ~corrected[3]) | (corrected[5] & ~corrected[7])
                 | (corrected[9] & ~corrected[11]) | (corrected[13] & ~corrected[15]);

  // gray to binary
  assign code_next[3] = gray[3];
  assign code_next[2] = gray[3] ^ gray[2];
  assign code_next[1] = gray[3] ^ gray[2] ^ gray[1];
  assign code_next[0] = (gray[3] ^ gray[2]) ^ (gray[1] ^ gray[0]);

  // output registers
  always_ff @(negedge ckd or posedge pd)
    if (pd) begin
      code <= '0;
      unr  <= 1'b0;
      ovr  <= 1'b0;
    end else begin
      code <= code_next;
      unr  <= ~corrected[0];
      ovr  <= corrected[16];
    end

  // release synchroniser
  always_ff @(negedge ckd or posedge pd)
    if (pd) begin
      release_meta <= 1'b0;
      release_sync <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      release_sync <= release_meta;
    end

  // wake counter
  always_ff @(negedge ckd or posedge pd)
    if (pd) begin
      wake_count <= '0;
      data_valid <= 1'b0;
    end else if (release_sync) begin
      if (wake_count != WAKE_LAST)
        wake_count <= wake_count + 1'b1;
      data_valid <= wake_count == WAKE_LAST;
    end

endmodule
