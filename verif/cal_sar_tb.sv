// Self-checking testbench for the trim search, with a reset test and a behavioural analog side
`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real CLOCK_NS = 50.0;
  localparam real LINE_NS = 10000.0;
  // INJ in the two line timings: CDS, and CMS, where it opens once the banks are joined
  localparam real INJ_RISE_CDS_NS = 4600.0;
  localparam real INJ_RISE_CMS_NS = 5670.0;
  localparam real INJ_FALL_NS = 9800.0;
  localparam real DECISION_NS = 5.0;
  localparam logic [5:0] REST = 6'b010000;
  localparam real REST_CODE = 16.0;
  localparam int TRIALS = 6;
  localparam int PASSES = 2;
  localparam int SETTLE_WINDOWS = 3;
  // A window's end counts from 20 clocks before CAL_EN on, whether or not RST_N was high to let the logic
  // see it. Within a clock of that instant the two synchronisers may count it either way, so a window is a
  // candidate for the search when either count allows it.
  localparam real COUNTED_BEFORE_ENABLE_NS = 20.0 * CLOCK_NS;
  localparam real SYNC_NS = CLOCK_NS + 1.0;
  // Enable-to-done sweep over the phase of CAL_EN: a whole line in coarse steps, then steps finer than a
  // clock across the end of INJ and across each coarse step where the time jumps up
  localparam real COARSE_NS = 100.0;
  localparam real FINE_NS = 2.5;
  localparam real ACROSS_END_NS = 100.0;
  localparam int COARSE_STEPS = 100;
  localparam int TURN_CLOCKS = 4;
  localparam int RECOVER_CLOCKS = 3;
  localparam int STROBE_CLOCKS = 2;
  // Float rounding only: the two passes bound the residual exactly
  localparam real ROUNDING_TOLERANCE_MV = 0.001;

  // Checks, one failure bit each per case
  localparam int CHECK_DONE_WINDOW = 0;
  localparam int CHECK_DONE_HELD = 1;
  localparam int CHECK_CODE = 2;
  localparam int CHECK_TRIALS = 3;
  localparam int CHECK_DAC = 4;
  localparam int CHECK_HALF = 5;
  localparam int CHECK_TRIM = 6;
  localparam int CHECK_STROBE_COUNT = 7;
  localparam int CHECK_STROBE_WINDOW = 8;
  localparam int CHECK_STROBE_TIMING = 9;
  localparam int CHECK_UNKNOWN = 10;
  localparam int CHECK_DONE_RELEASE = 11;
  localparam int CHECK_ROUNDING = 12;
  localparam int CHECK_SWAP = 13;
  localparam int CHECK_SWAP_SETTLE = 14;
  localparam int CHECKS = 15;

  logic clk, rst_n, cal_en, cmp;
  logic inj_forced, inj_line, lines_on;
  real inj_rise_ns = INJ_RISE_CDS_NS;
  wire inj = lines_on ? inj_line : inj_forced;
  wire [5:0] dac, trim;
  wire cmp_clk, done, half, swap;

  cal_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_en(cal_en),
      .inj(inj),
      .cmp(cmp),
      .dac(dac),
      .cmp_clk(cmp_clk),
      .done(done),
      .half(half),
      .trim(trim),
      .swap(swap)
  );

  // Clock
  logic clock_on = 1'b0;
  always #(CLOCK_NS / 2.0) if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  // Line timing. The window is read on a grid of x.4 ns so that its edges never meet a clock edge or a
  // check: the generator sleeps until one grid point before the next edge, or until the line is moved.
  event line_moved;
  real line_origin = 0.0;

  function automatic real line_position(input real time_ns);
    real position = time_ns - line_origin;
    return position - LINE_NS * $floor(position / LINE_NS);
  endfunction

  function automatic logic in_window(input real time_ns);
    real position = line_position(time_ns);
    return (position >= inj_rise_ns) && (position < INJ_FALL_NS);
  endfunction

  function automatic real next_edge(input real time_ns);
    real position = line_position(time_ns);
    if (position < inj_rise_ns) return time_ns + inj_rise_ns - position;
    if (position < INJ_FALL_NS) return time_ns + INJ_FALL_NS - position;
    return time_ns + LINE_NS - position + inj_rise_ns;
  endfunction

  function automatic real grid_at_or_after(input real time_ns);
    return 0.4 + $ceil(time_ns - 0.4 - 1.0e-6);
  endfunction

  initial begin
    real wake;
    inj_line = 1'b0;
    #0.4;
    forever begin
      inj_line = in_window($realtime);
      wake = grid_at_or_after(next_edge($realtime)) - 1.0;
      if (wake < $realtime + 1.0) wake = $realtime + 1.0;
      fork
        #(wake - $realtime);
        @(line_moved);
      join_any
      disable fork;
      wake = grid_at_or_after($realtime);
      if (wake > $realtime) #(wake - $realtime);
    end
  end

  // Analog side: dark output D + (code - 16) * LSB against the target
  real offset_mv, lsb_mv, target_mv;
  real trip_mv, trip_swapped_mv;
  logic model_row;
  real residual;
  logic comparator_on = 1'b0;
  logic decision;

  function automatic real dark_output(input logic [5:0] code);
    return offset_mv + (real'(code) - REST_CODE) * lsb_mv;
  endfunction

  // Raw comparator answer. Its own threshold keeps its sign when swap turns the held pair over, so the
  // swapped pass sees it mirrored. trip_swapped_mv is that pass's threshold as the search sees it after
  // inverting cmp. A case of the model file ties the other way, as the model's search does.
  function automatic logic comparator_answer(input real level, input logic swapped);
    if (!swapped) return level - target_mv > trip_mv;
    if (model_row) return !(level - target_mv > trip_swapped_mv);
    return target_mv - level > -trip_swapped_mv;
  endfunction

  // The comparator latches on the rising strobe and holds its answer until the next one. It sees the
  // half unit whenever half is up, so a half unit raised during the search shows in the residual.
  always @(posedge cmp_clk)
    if (comparator_on) begin
      decision = comparator_answer(dark_output(dac) + (half ? 0.5 * lsb_mv : 0.0), swap);
      #(DECISION_NS) cmp = decision;
    end

  // Reference two-pass search of klondike/model.py, with the trials in the order they are driven. A bit
  // is kept on a low cmp in the first pass and on a high cmp in the swapped one.
  logic [5:0] expected_trials[PASSES*TRIALS];

  task automatic reference_search(output logic [5:0] final_code, output logic half_enable);
    logic [5:0] code, trial;
    logic [6:0] sum;
    sum = 7'd0;
    for (int pass = 0; pass < PASSES; pass++) begin
      code = 6'd0;
      for (int position = 5; position >= 0; position--) begin
        trial = code | (6'd1 << position);
        expected_trials[pass*TRIALS+5-position] = trial;
        if (comparator_answer(dark_output(trial), pass == 1) == (pass == 1)) code = trial;
      end
      sum = sum + {1'b0, code};
    end
    final_code = 6'((sum + 7'd1) >> 1);
    half_enable = !sum[0];
  endtask

  // Case state
  int failures = 0;
  int unknown_outputs = 0;
  int case_index = 0;
  logic [CHECKS-1:0] case_failed;
  string case_label;

  logic checking = 1'b0;
  logic case_live = 1'b0;
  real enable_time;
  real end_times[$];
  real search_rise, search_fall;
  logic search_open;
  logic [5:0] expected_code;
  logic expected_half;
  logic [5:0] held_code;
  logic held_half;
  logic [5:0] seen_trials[$];
  int strobes;
  real strobe_rise;
  real strobe_fall = -1.0e9;
  real dac_changed;
  real done_rise;
  int done_rises;
  real swap_changed = -1.0e9;
  int swap_rises;
  real longest_to_done = 0.0;
  real last_to_done;

  task automatic fail(input int check, input string what);
    if (!case_failed[check])
      $display("FAIL case %0d (%s): %s at %0.1f ns", case_index, case_label, what, $realtime);
    case_failed[check] = 1'b1;
  endtask

  function automatic logic known(input logic [15:0] value);
    return ^value !== 1'bx;
  endfunction

  // Window ends, and the windows that may hold the search: those that open after the third counted end
  always @(negedge inj) begin
    end_times.push_back($realtime);
    if (end_times.size() > 16) void'(end_times.pop_front());
  end

  function automatic int ends_between(input real after_ns, input real before_ns);
    int count = 0;
    foreach (end_times[index]) if (end_times[index] > after_ns && end_times[index] < before_ns) count++;
    return count;
  endfunction

  function automatic logic search_candidate(input real rise);
    real counted_from = enable_time - COUNTED_BEFORE_ENABLE_NS;
    return ends_between(counted_from + SYNC_NS, rise) <= SETTLE_WINDOWS &&
           ends_between(counted_from - SYNC_NS, rise) >= SETTLE_WINDOWS;
  endfunction

  always @(posedge inj)
    if (case_live && done !== 1'b1 && $realtime > enable_time && search_candidate($realtime)) begin
      search_rise = $realtime;
      search_open = 1'b1;
    end

  always @(negedge inj)
    if (case_live && search_open && $realtime > search_rise) begin
      search_fall = $realtime;
      search_open = 1'b0;
    end

  // Done
  always @(posedge done)
    if (checking) begin
      done_rises++;
      done_rise = $realtime;
      if (!case_live || done_rises > 1 || !search_open)
        fail(CHECK_DONE_WINDOW, $sformatf("done rose with %0d windows ended since enable",
                                          ends_between(enable_time, $realtime)));
      if (strobes != PASSES * TRIALS)
        fail(CHECK_STROBE_COUNT, $sformatf("%0d strobes before done", strobes));
      last_to_done = $realtime - enable_time;
      if (case_live && last_to_done > longest_to_done) longest_to_done = last_to_done;
      held_code = expected_code;
      held_half = expected_half;
    end

  always @(negedge done)
    if (checking && cal_en !== 1'b0) fail(CHECK_DONE_HELD, "done fell with cal_en high");

  // Strobe count, placement and width
  always @(posedge cmp_clk)
    if (checking) begin
      strobes++;
      strobe_rise = $realtime;
      if (!case_live || !search_open || done !== 1'b0 || inj !== 1'b1)
        fail(CHECK_STROBE_WINDOW, "cmp_clk pulsed outside the search window");
      if ($realtime - dac_changed < 2.0 * CLOCK_NS - 1.0)
        fail(CHECK_STROBE_TIMING, "strobe less than two clocks after the trial was set");
      if (strobes <= TRIALS && swap !== 1'b0) fail(CHECK_SWAP, $sformatf("swap %b at strobe %0d", swap, strobes));
      if (strobes > TRIALS && swap !== 1'b1) fail(CHECK_SWAP, $sformatf("swap %b at strobe %0d", swap, strobes));
      // The plates are back at the first trial before swap rises, and the turn's clocks and the
      // trial's two both come before the strobe
      if ($realtime - swap_changed < (TURN_CLOCKS + 2) * CLOCK_NS - 1.0)
        fail(CHECK_SWAP_SETTLE, $sformatf("strobe %0.1f ns after swap moved", $realtime - swap_changed));
    end

  always @(negedge cmp_clk)
    if (checking) begin
      if ($realtime - strobe_rise < STROBE_CLOCKS * CLOCK_NS - 0.01 ||
          $realtime - strobe_rise > STROBE_CLOCKS * CLOCK_NS + 0.01)
        fail(CHECK_STROBE_TIMING, $sformatf("strobe %0.1f ns wide", $realtime - strobe_rise));
      if (dac_changed > strobe_rise) fail(CHECK_STROBE_TIMING, "trial code changed during the strobe");
      if (swap_changed > strobe_rise) fail(CHECK_SWAP_SETTLE, "swap moved during the strobe");
      strobe_fall = $realtime;
    end

  // The answer is read, and the next trial set, one clock after the strobe falls
  always @(negedge cmp_clk)
    if (checking) begin
      #(CLOCK_NS - 1.0);
      if (dac_changed > strobe_rise || done !== 1'b0)
        fail(CHECK_STROBE_TIMING, "trial left before its answer was read");
      #2.0;
      if (dac_changed < $realtime - 2.0 && done !== 1'b1)
        fail(CHECK_STROBE_TIMING, "answer not read one clock after the strobe");
    end

  always @(dac) dac_changed = $realtime;

  // Swap rises once, after the first pass's last answer, and falls with done
  always @(swap) swap_changed = $realtime;

  always @(posedge swap)
    if (checking) begin
      swap_rises++;
      if (!case_live || !search_open || done !== 1'b0 || strobes != TRIALS || swap_rises > 1)
        fail(CHECK_SWAP, $sformatf("swap rose after %0d strobes, rise %0d", strobes, swap_rises));
      // the hold nodes recover from the last strobe's kickback before their followers trade places
      if ($realtime - strobe_fall < (RECOVER_CLOCKS + 1) * CLOCK_NS - 1.0)
        fail(CHECK_SWAP_SETTLE, $sformatf("swap rose %0.1f ns after a strobe", $realtime - strobe_fall));
    end

  always @(negedge swap)
    if (checking) begin
      #1.0;
      if (done !== 1'b1 || strobes != PASSES * TRIALS)
        fail(CHECK_SWAP, $sformatf("swap fell with done %b after %0d strobes", done, strobes));
    end

  // Trial codes as seen in mid-clock before done. The resting code before the first trial is no trial.
  always @(negedge clk)
    if (checking && case_live && done === 1'b0 && (strobes > 0 || dac !== REST))
      if (seen_trials.size() == 0 || seen_trials[$] !== dac) seen_trials.push_back(dac);

  // Output rules, checked every 5 ns between edges
  initial begin
    #2.5;
    forever begin
      if (checking) check_outputs();
      #5.0;
    end
  end

  task automatic check_outputs();
    if (!known({dac, trim, cmp_clk, done, half, swap})) begin
      fail(CHECK_UNKNOWN, "unknown output");
      return;
    end

    if (half !== (done & inj & held_half))
      fail(CHECK_HALF, $sformatf("half %b with done %b, inj %b and the half unit %b", half, done, inj, held_half));

    // Swap only in the second pass, and up through all of it
    if (swap === 1'b1 && !(case_live && search_open && done === 1'b0 && strobes >= TRIALS))
      fail(CHECK_SWAP, $sformatf("swap up after %0d strobes with done %b", strobes, done));
    if (swap === 1'b0 && case_live && done === 1'b0 && strobes > TRIALS)
      fail(CHECK_SWAP, $sformatf("swap down in the second pass after %0d strobes", strobes));

    if (done) begin
      if (dac !== (inj ? held_code : REST))
        fail(CHECK_DAC, $sformatf("dac %b after done with inj %b", dac, inj));
      if (trim !== held_code) fail(CHECK_TRIM, $sformatf("trim %b, code %b", trim, held_code));
    end else if (case_live && search_open) begin
      if (trim !== dac && !(strobes == 0 && dac === REST && trim === held_code))
        fail(CHECK_TRIM, $sformatf("trim %b with trial %b", trim, dac));
    end else begin
      if (dac !== REST) fail(CHECK_DAC, $sformatf("dac %b before done outside the search", dac));
      if (trim !== held_code) fail(CHECK_TRIM, $sformatf("trim %b, code %b", trim, held_code));
    end
  endtask

  // One calibration. trip and trip_swapped are the thresholds of the two passes as the search sees them.
  task automatic calibrate(input real offset, input real lsb, input real target, input real trip,
                           input real trip_swapped, input logic from_model, input real enable_at, input real origin,
                           input logic reset_first, input logic reset_with_enable);
    real position, wait_ns, deadline, ideal, centre;

    case_index++;
    case_label = $sformatf("offset %0.3f mV, LSB %0.3f mV, target %0.1f mV, trips %0.3f and %0.3f mV, enable at %0.0f ns",
                           offset, lsb, target, trip, trip_swapped, enable_at);
    case_failed = '0;
    offset_mv = offset;
    lsb_mv = lsb;
    target_mv = target;
    trip_mv = trip;
    trip_swapped_mv = trip_swapped;
    model_row = from_model;

    if (reset_first) begin
      @(negedge clk);
      rst_n = 1'b0;
      held_code = REST;
      held_half = 1'b0;
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
    end

    reference_search(expected_code, expected_half);

    // Move the line, then enable at the chosen point of it. With reset_with_enable, RST_N is held low from
    // here and rises with CAL_EN, as in the datasheet's power-up.
    line_origin = origin;
    -> line_moved;
    if (reset_with_enable) begin
      @(negedge clk);
      rst_n = 1'b0;
      held_code = REST;
      held_half = 1'b0;
    end
    repeat (4) @(negedge clk);
    position = line_position($realtime);
    wait_ns = enable_at - position;
    if (wait_ns < 100.0) wait_ns += LINE_NS;
    #(wait_ns);

    search_open = 1'b0;
    search_rise = -1.0;
    strobes = 0;
    done_rises = 0;
    swap_rises = 0;
    seen_trials.delete();
    enable_time = $realtime;
    case_live = 1'b1;
    rst_n = 1'b1;
    cal_en = 1'b1;

    // Done must come inside the window after the third that ends
    last_to_done = -1.0;
    deadline = $realtime + 6.0 * LINE_NS;
    while (done !== 1'b1 && $realtime < deadline) @(negedge clk);
    if (done !== 1'b1) fail(CHECK_DONE_WINDOW, "no done within six lines");
    else if (done_rise <= search_rise || done_rise >= search_rise + (INJ_FALL_NS - inj_rise_ns))
      fail(CHECK_DONE_WINDOW, "done outside the search window");

    if (trim !== expected_code)
      fail(CHECK_CODE, $sformatf("code %b, two-pass search gives %b", trim, expected_code));
    if (swap_rises != 1) fail(CHECK_SWAP, $sformatf("swap rose %0d times", swap_rises));

    // The passes end on floor(y + trip / LSB) and floor(y + trip_swapped / LSB), y being the ideal code,
    // so the trimmed level lies within half an LSB of the target moved by the trips' mean. That mean is
    // zero when the comparator's offset is all that differs between the passes.
    ideal = REST_CODE + (target - offset) / lsb;
    centre = target + 0.5 * (trip + trip_swapped);
    residual = dark_output(trim) + (expected_half ? 0.5 * lsb : 0.0) - centre;
    if (ideal + trip / lsb >= 0.0 && ideal + trip / lsb < 64.0 && ideal + trip_swapped / lsb >= 0.0 &&
        ideal + trip_swapped / lsb < 64.0 && (residual < -0.5 * lsb - ROUNDING_TOLERANCE_MV ||
        residual > 0.5 * lsb + ROUNDING_TOLERANCE_MV))
      fail(CHECK_ROUNDING, $sformatf("rounded residual %0.3f mV with an LSB of %0.3f mV", residual, lsb));

    if (seen_trials.size() != PASSES * TRIALS) fail(CHECK_TRIALS, $sformatf("%0d trial codes", seen_trials.size()));
    else
      for (int step = 0; step < PASSES * TRIALS; step++)
        if (seen_trials[step] !== expected_trials[step])
          fail(CHECK_TRIALS, $sformatf("trial %0d is %b, expected %b", step, seen_trials[step], expected_trials[step]));

    // Hold through the next window, then release
    #(LINE_NS + 200.0);
    case_live = 1'b0;
    cal_en = 1'b0;
    repeat (4) @(negedge clk);
    if (done !== 1'b0) fail(CHECK_DONE_RELEASE, "done still high four clocks after cal_en fell");
    if (strobes != PASSES * TRIALS) fail(CHECK_STROBE_COUNT, $sformatf("%0d strobes in the calibration", strobes));

    // Released trim: the next window drives the rest code without the half unit, and TRIM keeps the code
    @(posedge inj);
    #(1000.0);
    if (dac !== REST || half !== 1'b0 || done !== 1'b0 || swap !== 1'b0)
      fail(CHECK_DONE_RELEASE, $sformatf("dac %b half %b done %b swap %b in the window after release", dac, half,
                                         done, swap));
    if (trim !== held_code) fail(CHECK_DONE_RELEASE, $sformatf("trim %b after release, code %b", trim, held_code));

    failures += $countones(case_failed);
  endtask

  // Reset test
  task automatic check_known(input string when);
    logic [5:0] bad;
    bad = {^dac === 1'bx, ^trim === 1'bx, cmp_clk !== 1'b0 && cmp_clk !== 1'b1, done !== 1'b0 && done !== 1'b1,
           half !== 1'b0 && half !== 1'b1, swap !== 1'b0 && swap !== 1'b1};
    if (bad != 0) begin
      $display("UNKNOWN %s: dac %b trim %b cmp_clk %b done %b half %b swap %b at %0.1f ns", when, dac, trim, cmp_clk,
               done, half, swap, $realtime);
      unknown_outputs += $countones(bad);
    end
  endtask

  integer seed = 20260;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic drive_random();
    cal_en = draw(3) == 0 ? 1'bx : draw(2);
    inj_forced = draw(3) == 0 ? 1'bx : draw(2);
    cmp = draw(3) == 0 ? 1'bx : draw(2);
  endtask

  task automatic reset_test();
    // Everything unknown, then reset asserted
    lines_on = 1'b0;
    clk = 1'bx;
    rst_n = 1'bx;
    cal_en = 1'bx;
    inj_forced = 1'bx;
    cmp = 1'bx;
    #20.0;
    rst_n = 1'b0;
    #1.0;
    check_known("right after reset");

    // Held low under random and unknown inputs, clock running
    clock_on = 1'b1;
    for (int sample = 0; sample < 400; sample++) begin
      drive_random();
      #7.0;
      check_known("during reset");
    end

    release_reset("after release");

    // A calibration interrupted by reset in the middle of its search
    line_origin = 0.0;
    -> line_moved;
    lines_on = 1'b1;
    @(negedge clk);
    cal_en = 1'b1;
    @(posedge cmp_clk);
    #60.0;
    drive_random();
    lines_on = 1'b0;
    rst_n = 1'b0;
    #1.0;
    check_known("reset during the search");
    for (int sample = 0; sample < 100; sample++) begin
      drive_random();
      #7.0;
      check_known("reset held after the search");
    end
    lines_on = 1'b1;
    release_reset("after the second release");
  endtask

  // Release reset with known inputs, then watch the outputs
  task automatic release_reset(input string when);
    @(negedge clk);
    cal_en = 1'b0;
    inj_forced = 1'b0;
    cmp = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    for (int sample = 0; sample < 400; sample++) begin
      #5.0;
      check_known(when);
    end
  endtask

  // Known answers of the reference search, worked by hand and by klondike/model.py: offset, LSB, target,
  // trip and swapped trip (mV), and whether the case ties as the model file does
  localparam int REFERENCES = 8;
  real references[REFERENCES][6] = '{
      '{0.0, 1.0, 0.0, 0.0, 0.0, 0.0},
      '{10.0, 2.5, 0.0, 3.0, -3.0, 0.0},
      '{10.0, 2.5, 0.0, -7.5, 7.5, 0.0},
      '{111.0, 2.0, 100.0, 15.0, -15.0, 0.0},
      '{-200.0, 2.5, 0.0, 0.0, 0.0, 0.0},
      '{200.0, 2.5, 0.0, 0.0, 0.0, 0.0},
      '{0.6268, 4.7613, 60.0, -2.4563, 2.4563, 1.0},
      '{1.0, 4.0, 60.0, 4.0, 0.0, 1.0}
  };
  logic [5:0] reference_codes[REFERENCES] = '{6'd16, 6'd12, 6'd12, 6'd10, 6'd63, 6'd0, 6'd28, 6'd31};
  logic reference_halves[REFERENCES] = '{1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0};

  task automatic check_reference();
    logic [5:0] code;
    logic half_enable;
    for (int index = 0; index < REFERENCES; index++) begin
      offset_mv = references[index][0];
      lsb_mv = references[index][1];
      target_mv = references[index][2];
      trip_mv = references[index][3];
      trip_swapped_mv = references[index][4];
      model_row = references[index][5] > 0.5;
      reference_search(code, half_enable);
      if (code !== reference_codes[index] || half_enable !== reference_halves[index]) begin
        $display("FAIL reference case %0d gives code %0d half %b, expected %0d %b", index, code, half_enable,
                 reference_codes[index], reference_halves[index]);
        failures++;
      end
    end
  endtask

  // Columns drawn by the model (tests/cases/cal_sar_model_draws.txt): each pass trips at the target plus
  // its own drawn threshold, and the code and half unit must be the ones that the model's search gives
  int model_cases_run = 0;

  task automatic model_cases();
    int file, code, half_enabled, fields;
    real dark, lsb, target, trip, trip_swapped;
    string path, line;

    if (!$value$plusargs("model_cases=%s", path)) begin
      $display("FAIL no model case file given (+model_cases=FILE)");
      failures++;
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL cannot open the model case file %s", path);
      failures++;
      return;
    end

    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%f %f %f %f %f %d %d", dark, lsb, target, trip, trip_swapped, code, half_enabled);
      if (fields == 5) begin
        $display("FAIL %s has five columns, not dark_mv lsb_mv target_mv trip_mv trip_swapped_mv code half: %s",
                 path, line);
        failures++;
        continue;
      end
      if (fields != 7 || lsb <= 0.0 || code < 0 || code > 63 || (half_enabled != 0 && half_enabled != 1)) begin
        $display("FAIL garbled model case: %s", line);
        failures++;
        continue;
      end
      calibrate(dark, lsb, target, trip, trip_swapped, 1'b1, 300.0 + 37.0 * (model_cases_run % 200), 3.0,
                model_cases_run % 4 == 0, 1'b0);
      if (trim !== code || expected_half !== half_enabled[0]) begin
        $display("FAIL model case %0d: code %0d half %b, the model's search gives %0d %0d", model_cases_run, trim,
                 expected_half, code, half_enabled);
        failures++;
      end
      model_cases_run++;
    end
    $fclose(file);
    if (model_cases_run == 0) begin
      $display("FAIL the model case file %s holds no case", path);
      failures++;
    end
  endtask

  // Cases
  real lsbs[4] = '{1.0, 2.5, 3.75, 6.0};
  real steps[14] = '{-56.0, -48.0, -47.0, -46.5, -32.25, -21.0, -16.5, -16.0, -15.25, -8.0, 0.5, 15.0, 15.5, 28.0};
  real thetas[7] = '{0.0, 3.0, -3.0, 7.5, -7.5, 15.0, -15.0};
  real enables[6] = '{2000.0, 4400.0, 4800.0, 7000.0, 9600.0, 9990.0};
  real drawn_lsb, drawn_offset, drawn_theta, drawn_enable;
  int pick;

  // Enable to done over the phase of CAL_EN in one line timing, with the line at five phases of the clock:
  // CDS and CMS timing with RST_N released long before, then the same with RST_N rising with CAL_EN
  real worst_to_done[4] = '{0.0, 0.0, 0.0, 0.0};
  real worst_phase[4] = '{0.0, 0.0, 0.0, 0.0};
  real sweep_origins[5] = '{5.0, 15.0, 25.0, 35.0, 45.0};
  real coarse_to_done[COARSE_STEPS];
  int sweep_cases = 0;

  task automatic sweep_case(input int mode, input logic with_reset, input real position, input real origin);
    int slot = mode + (with_reset ? 2 : 0);
    if (position < 0.0) position += LINE_NS;
    calibrate(-7.5, 2.5, 0.0, 3.0, -3.0, 1'b0, position, origin, 1'b0, with_reset);
    sweep_cases++;
    if (last_to_done > worst_to_done[slot]) begin
      worst_to_done[slot] = last_to_done;
      worst_phase[slot] = position;
    end
  endtask

  task automatic phase_sweep(input int mode, input logic with_reset);
    real previous;
    inj_rise_ns = mode ? INJ_RISE_CMS_NS : INJ_RISE_CDS_NS;
    -> line_moved;
    foreach (sweep_origins[o]) begin
      for (int step = 0; step < COARSE_STEPS; step++) begin
        sweep_case(mode, with_reset, COARSE_NS * (step + 0.5), sweep_origins[o]);
        coarse_to_done[step] = last_to_done;
      end
      // A jump up from the step before (cyclically) is a window counted one line later: fill it in
      for (int step = 0; step < COARSE_STEPS; step++) begin
        previous = coarse_to_done[(step + COARSE_STEPS - 1) % COARSE_STEPS];
        if (coarse_to_done[step] > previous + COARSE_NS)
          for (real position = COARSE_NS * (step - 0.5) + FINE_NS; position < COARSE_NS * (step + 0.5);
               position += FINE_NS)
            sweep_case(mode, with_reset, position, sweep_origins[o]);
      end
      for (real position = INJ_FALL_NS - ACROSS_END_NS; position <= INJ_FALL_NS + ACROSS_END_NS;
           position += FINE_NS)
        sweep_case(mode, with_reset, position, sweep_origins[o]);
    end
    inj_rise_ns = INJ_RISE_CDS_NS;
    -> line_moved;
  endtask

  initial begin
    reset_test();
    check_reference();

    checking = 1'b1;
    cmp = 1'b0;
    comparator_on = 1'b1;
    held_code = REST;
    held_half = 1'b0;

    // Offsets in LSBs across and beyond the range, ties included, against comparator thresholds of
    // either sign
    foreach (thetas[t])
      foreach (lsbs[l])
        foreach (steps[s]) begin
          pick = (t * 4 + l) * 14 + s;
          calibrate(steps[s] * lsbs[l] + ((l % 2) ? 100.0 : 0.0), lsbs[l], (l % 2) ? 100.0 : 0.0, thetas[t],
                    -thetas[t], 1'b0, enables[pick % 6], 7.0 + 3.0 * (pick % 8), (pick % 5) == 0, 1'b0);
        end

    // Drawn offsets and thresholds. Enable keeps 250 ns clear of a window's end; the phase sweep below
    // steps across it.
    for (int drawn = 0; drawn < 24; drawn++) begin
      drawn_lsb = 1.0 + 0.25 * draw(24);
      drawn_offset = drawn_lsb * (draw(8001) / 100.0 - 56.0);
      drawn_theta = draw(4001) / 100.0 - 20.0;
      drawn_enable = 300.0 + draw(9200);
      if (drawn_enable > INJ_FALL_NS - 250.0) drawn_enable += 500.0;
      calibrate(drawn_offset, drawn_lsb, 0.0, drawn_theta, -drawn_theta, 1'b0, drawn_enable, 1.0 + draw(24),
                drawn % 3 == 0, 1'b0);
    end

    model_cases();

    // Enable during a window, back to back without reset
    calibrate(7.5, 2.5, 0.0, 4.0, -4.0, 1'b0, 5200.0, 11.0, 1'b0, 1'b0);
    calibrate(-7.5, 2.5, 0.0, -9.0, 9.0, 1'b0, 9700.0, 11.0, 1'b0, 1'b0);

    // CAL_EN's phase in the CDS and the CMS line timing, alone and with RST_N rising with it
    phase_sweep(0, 1'b0);
    phase_sweep(1, 1'b0);
    phase_sweep(0, 1'b1);
    phase_sweep(1, 1'b1);

    checking = 1'b0;
    $display("cases run: %0d (%0d drawn by the model, %0d in the phase sweep), longest enable to done: %0.4f us",
             case_index, model_cases_run, sweep_cases, longest_to_done / 1000.0);
    $display("worst enable to done over the phase of CAL_EN: CDS %0.4f us at %0.1f ns into a line, CMS %0.4f us at %0.1f ns",
             worst_to_done[0] / 1000.0, worst_phase[0], worst_to_done[1] / 1000.0, worst_phase[1]);
    $display("the same with RST_N rising with CAL_EN: CDS %0.4f us at %0.1f ns into a line, CMS %0.4f us at %0.1f ns",
             worst_to_done[2] / 1000.0, worst_phase[2], worst_to_done[3] / 1000.0, worst_phase[3]);
    $display("cal_worst_cds_us = %0.4f", worst_to_done[0] / 1000.0);
    $display("cal_worst_cms_us = %0.4f", worst_to_done[1] / 1000.0);
    $display("cal_worst_cds_reset_us = %0.4f", worst_to_done[2] / 1000.0);
    $display("cal_worst_cms_reset_us = %0.4f", worst_to_done[3] / 1000.0);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("bench complete");
    $finish;
  end

  initial begin
    #(500.0 * 60.0 * LINE_NS);
    $display("bench timed out");
    $fatal(1);
  end

endmodule
