`timescale 1ns / 1ps

module locfa_encoder_tb;

  // input levels are in twentieths of an lsb above REFB, so a level never sits on a threshold
  localparam int STEP = 20;
  localparam int VIN_LOW = -41;
  localparam int VIN_HIGH = 361;
  localparam int WAKE_EDGES = 16;
  localparam int REPORT_LIMIT = 20;

  logic [16:0] t = '0;
  logic        ckd = 1'b0;
  logic        pd;
  logic [3:0]  code;
  logic        unr;
  logic        ovr;
  logic        data_valid;

  logic        ck_bench = 1'b0;
  logic        ck_gated;
  realtime     lag = 0.3;

  int          passed = 0;
  int          failed = 0;

  realtime     last_fall = -1.0;
  int          edges_since_release = 0;
  realtime     valid_time = -1.0;
  int          valid_edges = 0;
  realtime     valid_min = 1.0e9;
  realtime     valid_max = -1.0e9;
  bit          finished = 1'b0;

  locfa_encoder dut (
    .t          (t),
    .ckd        (ckd),
    .pd         (pd),
    .code       (code),
    .unr        (unr),
    .ovr        (ovr),
    .data_valid (data_valid)
  );

  // clock gate and ckd insertion delay
  assign ck_gated = ck_bench & ~pd;

  // each edge is delayed on its own, so a runt from the gate reaches ckd in both simulators
  always @(posedge ck_gated)
    fork
      #(lag) ckd = 1'b1;
    join_none

  always @(negedge ck_gated)
    fork
      #(lag) ckd = 1'b0;
    join_none

  // reference model
  function automatic int ideal_level(input int vin);
    int level;
    level = (vin >= 0) ? vin / STEP : -((-vin + STEP - 1) / STEP);
    if (level < -1)
      level = -1;
    if (level > 16)
      level = 16;
    return level;
  endfunction

  function automatic logic [16:0] thermometer(input int level);
    logic [16:0] bits;
    for (int k = 0; k <= 16; k++)
      bits[k] = k <= level;
    return bits;
  endfunction

  function automatic int output_level();
    if (unr)
      return -1;
    if (ovr)
      return 16;
    return int'(code);
  endfunction

  function automatic logic outputs_match(input int level);
    logic [3:0] expected_code;
    expected_code = (level < 0) ? 4'd0 : (level > 15) ? 4'd15 : level[3:0];
    return code === expected_code && unr === (level == -1) && ovr === (level == 16);
  endfunction

  function automatic logic outputs_consistent();
    if (unr === 1'b1)
      return ovr === 1'b0 && code === 4'd0;
    if (ovr === 1'b1)
      return unr === 1'b0 && code === 4'd15;
    return unr === 1'b0 && ovr === 1'b0 && !$isunknown(code);
  endfunction

  // bookkeeping
  task automatic check(input logic condition, input string what);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      if (failed <= REPORT_LIMIT)
        $display("FAIL at %0.3f ns: %s (code %0d unr %b ovr %b data_valid %b)",
                 $realtime, what, code, unr, ovr, data_valid);
    end
  endtask

  // outputs may move only on a falling ckd edge or while pd is asserted
  always @(negedge ckd)
    last_fall = $realtime;

  always @(code or unr or ovr or data_valid)
    if (pd === 1'b0 && $realtime > 0.0)
      check($realtime == last_fall, "output moved between falling ckd edges");

  // wake-up bookkeeping
  always @(posedge pd)
    edges_since_release = 0;

  always @(negedge ckd)
    if (pd === 1'b0)
      edges_since_release++;

  always @(posedge data_valid) begin
    valid_time = $realtime;
    valid_edges = edges_since_release;
  end

  // one bench clock period, the next decision reaches t while ck is high
  task automatic cycle(input logic [16:0] value);
    ck_bench = 1'b1;
    #0.2 t = value;
    #0.8 ck_bench = 1'b0;
    #1.0;
  endtask

  task automatic settle(input logic [16:0] value);
    repeat (3)
      cycle(value);
  endtask

  task automatic wake_up();
    pd = 1'b0;
    repeat (WAKE_EDGES + 2)
      cycle(t);
    check(data_valid === 1'b1, "data_valid after wake-up");
  endtask

  // thermometer codes and the ideal transfer
  task automatic test_thermometer();
    for (int level = -1; level <= 16; level++) begin
      settle(thermometer(level));
      check(outputs_match(level), $sformatf("thermometer level %0d", level));
    end
    for (int vin = VIN_LOW; vin <= VIN_HIGH; vin += 2 * STEP / 5) begin
      logic [16:0] bits;
      for (int k = 0; k <= 16; k++)
        bits[k] = vin > k * STEP;
      settle(bits);
      check(outputs_match(ideal_level(vin)), $sformatf("ideal transfer at %0d/20 lsb", vin));
    end
  endtask

  // pipelined stream, one new decision every cycle
  task automatic test_stream();
    logic [15:0] lfsr;
    int previous;
    int level;
    lfsr = 16'hace1;
    previous = -1;
    settle(thermometer(previous));
    for (int n = 0; n < 240; n++) begin
      if (n < 36)
        level = n / 2 - 1;
      else if (n < 72)
        level = 16 - (n - 36) / 2;
      else begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        level = int'(lfsr) % 18 - 1;
      end
      cycle(thermometer(level));
      check(outputs_match(previous) && data_valid === 1'b1,
            $sformatf("stream cycle %0d, level %0d one cycle late", n, previous));
      previous = level;
    end
  endtask

  // single bubbles, a zero below the top or a one above it
  task automatic test_bubbles();
    for (int level = -1; level <= 16; level++)
      for (int depth = 1; depth <= 3; depth++) begin
        logic [16:0] bits;
        int below;
        int above;
        int error;
        below = level - depth;
        above = level + 1 + depth;
        if (below >= 0) begin
          bits = thermometer(level);
          bits[below] = 1'b0;
          settle(bits);
          error = output_level() - level;
          check(outputs_consistent() && (depth == 1 ? error >= -1 && error <= 1 : error == 0),
                $sformatf("zero bubble at depth %0d, level %0d", depth, level));
        end
        if (above <= 16) begin
          bits = thermometer(level);
          bits[above] = 1'b1;
          settle(bits);
          error = output_level() - level;
          check(outputs_consistent() && (depth == 1 ? error >= -1 && error <= 1 : error == 0),
                $sformatf("one bubble at depth %0d, level %0d", depth, level));
        end
      end
  endtask

  // up to two wrong comparators within three places of the edge
  // A wrong comparator k lies k - level places above the edge or level + 1 - k below it,
  // and the code error may not exceed the larger of the two distances.
  task automatic test_double_bubbles();
    for (int level = -1; level <= 16; level++)
      for (int first = level - 2; first <= level + 3; first++)
        for (int second = first; second <= level + 3; second++) begin
          logic [16:0] bits;
          int distance;
          int error;
          if (first < 0 || second > 16)
            continue;
          bits = thermometer(level);
          bits[first] = ~bits[first];
          if (second != first)
            bits[second] = ~bits[second];
          distance = 0;
          foreach (bits[k])
            if (k > level && bits[k] && k - level > distance)
              distance = k - level;
            else if (k <= level && !bits[k] && level + 1 - k > distance)
              distance = level + 1 - k;
          settle(bits);
          error = output_level() - level;
          check(outputs_consistent() && error <= distance && -error <= distance,
                $sformatf("comparators %0d and %0d wrong at level %0d, error %0d", first, second,
                          level, error));
        end
  endtask

  // every comparator stuck at either level
  task automatic test_stuck();
    for (int k = 0; k <= 16; k++)
      for (int stuck = 0; stuck <= 1; stuck++) begin
        bit seen[19];
        int previous;
        int missing;
        logic sound;
        sound = 1'b1;
        previous = -1;
        for (int j = 0; j < 19; j++)
          seen[j] = 1'b0;
        for (int level = -1; level <= 16; level++) begin
          logic [16:0] bits;
          int reading;
          bits = thermometer(level);
          bits[k] = stuck[0];
          settle(bits);
          reading = output_level();
          if (!outputs_consistent() || reading < previous || reading - level > 1
              || level - reading > 1)
            sound = 1'b0;
          seen[reading + 1] = 1'b1;
          previous = reading;
        end
        missing = 0;
        for (int j = 0; j < 18; j++)
          if (!seen[j])
            missing++;
        check(sound && missing == 1,
              $sformatf("comparator %0d stuck at %0d, %0d levels missing", k, stuck, missing));
      end
  endtask

  // adjacent thresholds swapped by 0.6, 0.8 and 1 lsb
  task automatic test_swapped();
    for (int k = 0; k < 16; k++)
      for (int shift = 12; shift <= 20; shift += 4) begin
        int threshold[17];
        int previous;
        logic sound;
        sound = 1'b1;
        previous = -1;
        for (int j = 0; j <= 16; j++)
          threshold[j] = j * STEP;
        threshold[k] = k * STEP + shift;
        threshold[k+1] = (k + 1) * STEP - shift;
        for (int vin = VIN_LOW; vin <= VIN_HIGH; vin += 2) begin
          logic [16:0] bits;
          int reading;
          int error;
          for (int j = 0; j <= 16; j++)
            bits[j] = vin > threshold[j];
          if (bits != t) begin
            settle(bits);
            reading = output_level();
            error = reading - ideal_level(vin);
            if (!outputs_consistent() || reading < previous || error > 1 || error < -1)
              sound = 1'b0;
            previous = reading;
          end
        end
        check(sound, $sformatf("thresholds %0d and %0d swapped by %0d/20 lsb", k, k + 1, shift));
      end
  endtask

  // pd clears mid-run without a clock edge
  task automatic test_clear();
    settle(thermometer(16));
    check(outputs_match(16) && data_valid === 1'b1, "running at overrange before pd");
    ck_bench = 1'b1;
    #0.5 pd = 1'b1;
    #0.01;
    check(code === 4'd0 && unr === 1'b0 && ovr === 1'b0 && data_valid === 1'b0,
          "asynchronous clear in mid-cycle");
    #0.49 ck_bench = 1'b0;
    #1.0;
    repeat (4)
      cycle(thermometer(16));
    check(code === 4'd0 && unr === 1'b0 && ovr === 1'b0 && data_valid === 1'b0,
          "outputs held low during pd");
    pd = 1'b0;
    repeat (3)
      cycle(thermometer(16));
    check(outputs_match(16) && data_valid === 1'b0, "codes return before data_valid");
    repeat (WAKE_EDGES)
      cycle(thermometer(16));
    check(data_valid === 1'b1 && valid_edges == WAKE_EDGES,
          $sformatf("data_valid on falling edge %0d after release", valid_edges));

    // shortest pulse that the stretcher passes
    ck_bench = 1'b1;
    #0.3 pd = 1'b1;
    #1.0 pd = 1'b0;
    #0.7 ck_bench = 1'b0;
    #0.01;
    check(data_valid === 1'b0, "1 ns pd pulse clears data_valid");
    #0.99;
    repeat (WAKE_EDGES + 1)
      cycle(thermometer(16));
    check(data_valid === 1'b1 && valid_edges == WAKE_EDGES, "data_valid after the 1 ns pulse");
  endtask

  // wake-up time from the pd pin, bench clock phase swept against the release
  task automatic wake_case(input realtime pd_delay, input realtime lag_ns, input realtime phase);
    realtime release_time;
    realtime delay;
    pd = 1'b1;
    ck_bench = 1'b0;
    #4.0;
    lag = lag_ns;
    valid_time = -1.0;
    #1.0;
    release_time = $realtime;
    fork
      begin
        ck_bench = phase > 1.0;
        if (phase > 1.0) begin
          #(phase - 1.0) ck_bench = 1'b0;
          #1.0;
        end else begin
          #(phase);
        end
        repeat (22) begin
          ck_bench = 1'b1;
          #1.0 ck_bench = 1'b0;
          #1.0;
        end
      end
      #(pd_delay) pd = 1'b0;
    join
    delay = valid_time - release_time;
    if (valid_time >= 0.0 && delay < valid_min)
      valid_min = delay;
    if (valid_time >= 0.0 && delay > valid_max)
      valid_max = delay;
    check(valid_time >= 0.0 && delay >= 30.0 && delay <= 36.0 && valid_edges == WAKE_EDGES,
          $sformatf("wake-up %0.3f ns on edge %0d (pd %0.1f ns, lag %0.1f ns, phase %0.2f ns)",
                    delay, valid_edges, pd_delay, lag_ns, phase));
  endtask

  task automatic test_wake_window();
    realtime pd_delay;
    realtime lag_ns;
    realtime phase;
    for (int p = 0; p < 2; p++)
      for (int l = 0; l < 2; l++) begin
        pd_delay = (p == 0) ? 0.1 : 1.5;
        lag_ns = (l == 0) ? 0.0 : 0.6;
        for (int s = 0; s < 8; s++)
          wake_case(pd_delay, lag_ns, 0.05 + 0.25 * s);

        // bench clock falling 10 ps after and 10 ps before the release
        for (int side = 0; side < 2; side++) begin
          phase = pd_delay - 1.0 + ((side == 0) ? 0.01 : -0.01);
          while (phase < 0.0)
            phase += 2.0;
          while (phase >= 2.0)
            phase -= 2.0;
          wake_case(pd_delay, lag_ns, phase);
        end
      end
  endtask

  initial begin
    pd = 1'b1;
    #2.0;
    wake_up();
    test_thermometer();
    test_stream();
    test_bubbles();
    test_double_bubbles();
    test_stuck();
    test_swapped();
    test_clear();

    lag = 0.0;
    wake_up();
    settle(thermometer(7));
    check(outputs_match(7), "level 7 with ckd lag 0");
    lag = 0.6;
    settle(thermometer(9));
    check(outputs_match(9), "level 9 with ckd lag 0.6 ns");

    test_wake_window();

    $display("valid_min_ns = %0.3f", valid_min);
    $display("valid_max_ns = %0.3f", valid_max);
    finished = 1'b1;
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(0);
  end

  // watchdog
  initial begin
    while (!finished && $realtime < 100000.0)
      #100.0;
    if (!finished) begin
      $display("watchdog expired");
      $display("%0d passed, %0d failed", passed, failed + 1);
      $fatal(0);
    end
  end

endmodule
