// Self-checking testbench of the phase generator against a reference of the update sequence

`timescale 1ns / 1ps

module ganfll_phasegen_tb;

  localparam real Period = 100.0;
  localparam int ClampPeriods = 16;
  localparam int ReadyUpdates = 64;
  localparam int LockUpdates = 50;    // 20 us at 0.4 us an update
  localparam int MaxMessages = 40;

  // edge kinds an output may change on
  localparam bit [2:0] OnRise = 3'b001, OnFall = 3'b010, OnEnLow = 3'b100;

  logic clk = 1'b0, en, range_in = 1'b0;
  logic [6:0] out;

  ganfll_phasegen dut (.in({range_in, en, clk}), .out(out));

  wire reset = out[0], discharge = out[1], sample = out[2], integrate = out[3];

  function automatic string name(int index);
    case (index)
      0: return "RST";
      1: return "discharge_next";
      2: return "SMP";
      3: return "INT";
      4: return "range_q";
      5: return "clamp";
      default: return "RDY";
    endcase
  endfunction

  // counts
  int failures, messages;
  int phase_checks, overlap_checks, edge_checks, pulse_checks;
  int clamp_releases, ready_rises, ready_falls_range, ready_falls_en, range_applies;

  function automatic void fail(string text);
    failures++;
    messages++;
    if (messages <= MaxMessages)
      $display("error: %.1f ns: %s", $realtime, text);
  endfunction

  // clock
  int duty_pct = 48;
  real high_ns, low_ns;

  initial begin
    if ($value$plusargs("duty=%d", duty_pct) && (duty_pct < 30 || duty_pct > 70)) begin
      $display("error: duty %0d%% out of range", duty_pct);
      duty_pct = 48;
      failures++;
    end
    high_ns = Period * duty_pct / 100.0;
    low_ns = Period - high_ns;
    forever begin
      #(low_ns) clk = 1'b1;
      #(high_ns) clk = 1'b0;
    end
  end

  // reference: rising edges since EN rose, and the sampled RANGE
  int edges, change_edge;
  logic sampled_range;
  real rise_time = -1, fall_time = -1, en_low_time = -1;

  always @(posedge clk) begin
    rise_time = $realtime;
    if (en === 1'b1) begin
      edges++;
      if (edges % 4 == 0 && range_in !== sampled_range) begin
        sampled_range = range_in;
        change_edge = edges;
      end
    end
  end

  always @(negedge clk) fall_time = $realtime;

  always @(negedge en) begin
    en_low_time = $realtime;
    edges = 0;
    change_edge = 0;
    sampled_range = 1'b0;
  end

  // Half-period index h0 to h7 of the current update, or -1 before the first rising edge after
  // EN. The partial update before the fourth edge has no h0 and no h1.
  function automatic int half();
    if (en !== 1'b1 || edges == 0)
      return -1;
    return 2 * (edges % 4) + (clk ? 0 : 1);
  endfunction

  function automatic string place();
    if (half() < 0)
      return "before the first rising edge";
    return $sformatf("h%0d, rising edge %0d", half(), edges);
  endfunction

  function automatic logic [6:0] expected();
    int h, restart;
    logic [6:0] value;
    if (en !== 1'b1)
      return 7'b0100000;
    h = half();
    restart = change_edge > ClampPeriods ? change_edge : ClampPeriods;
    value[0] = (h == 0);
    value[1] = (h == 1) || (h == 2 && edges > 4);
    value[2] = (h == 5) || (h == 6);
    value[5] = (edges < ClampPeriods);
    value[3] = (h == 6) && !value[5];
    value[4] = sampled_range;
    value[6] = (edges - restart >= 4 * ReadyUpdates);
    return value;
  endfunction

  // outputs against the reference, and outputs that must never overlap
  task automatic check_phase(string when);
    logic [6:0] want;
    want = expected();
    for (int i = 0; i < 7; i++) begin
      phase_checks++;
      if (out[i] !== want[i])
        fail($sformatf("%s is %b %s (%s), expected %b", name(i), out[i], when, place(), want[i]));
    end

    overlap_checks++;
    if (reset && (sample || discharge || integrate))
      fail($sformatf("RST overlaps SMP, discharge_next or INT %s", when));
    if (sample && discharge)
      fail($sformatf("SMP overlaps discharge_next %s", when));
    if (integrate && !sample)
      fail($sformatf("INT is high without SMP %s", when));

    if (en === 1'b1 && edges == change_edge && edges > 0 && clk) begin
      range_applies++;
      if (!reset || half() != 0)
        fail("sampled RANGE applied outside the reset phase");
    end
  endtask

  always @(posedge clk) #5 check_phase("after a rising edge");
  always @(negedge clk) #5 check_phase("after a falling edge");
  always @(en) #1 check_phase("after EN moved");

  // Every change of an output must fall on a clock edge of its own kind or on EN going low, and
  // never twice in one time step. A decoded output that glitches for zero time shows up here.
  localparam bit [20:0] MayRise = {OnRise, OnEnLow, OnRise, OnRise, OnFall, OnFall, OnRise};
  localparam bit [20:0] MayFall = {OnRise | OnEnLow, OnRise, OnRise | OnEnLow, OnFall | OnEnLow,
                                   OnFall | OnEnLow, OnFall | OnEnLow, OnFall | OnEnLow};
  logic [6:0] previous = 7'bx;
  real changed_at [7];
  real rose_at [7];

  initial
    for (int i = 0; i < 7; i++)
      changed_at[i] = -1;

  // RST and INT last a high half, SMP and discharge_next a whole period
  function automatic real width(int index);
    return (index == 0 || index == 3) ? high_ns : Period;
  endfunction

  function automatic string describe(bit [2:0] cause);
    if (cause & OnEnLow) return "as EN fell";
    if (cause & OnRise) return "on a rising edge";
    if (cause & OnFall) return "on a falling edge";
    return "away from any clock edge";
  endfunction

  always @(out) begin
    bit [2:0] cause;
    cause = 0;
    if (rise_time == $realtime) cause |= OnRise;
    if (fall_time == $realtime) cause |= OnFall;
    if (en_low_time == $realtime) cause |= OnEnLow;

    for (int i = 0; i < 7; i++) begin
      if (out[i] !== previous[i]) begin
        edge_checks++;

        if ($isunknown(out[i]))
          fail($sformatf("%s went unknown", name(i)));
        else if ($isunknown(previous[i])) begin
          if (!(cause & OnEnLow))
            fail($sformatf("%s left the unknown state without EN low", name(i)));
        end else begin
          if (changed_at[i] == $realtime)
            fail($sformatf("%s changed twice in one time step", name(i)));
          if (out[i] && !(cause & MayRise[3 * i +: 3]))
            fail($sformatf("%s rose %s", name(i), describe(cause)));
          if (!out[i] && !(cause & MayFall[3 * i +: 3]))
            fail($sformatf("%s fell %s", name(i), describe(cause)));
        end
        changed_at[i] = $realtime;

        // pulse widths
        if (out[i] === 1'b1)
          rose_at[i] = $realtime;
        else if (i < 4 && previous[i] === 1'b1 && !(cause & OnEnLow)) begin
          pulse_checks++;
          if ($realtime - rose_at[i] < width(i) - 1e-3
              || $realtime - rose_at[i] > width(i) + 1e-3)
            fail($sformatf("%s pulse lasted %.3f ns, expected %.3f ns", name(i),
                           $realtime - rose_at[i], width(i)));
        end
      end
    end

    // start clamp and RDY events
    if (out[5] !== previous[5] && out[5] === 1'b0) begin
      clamp_releases++;
      if (edges != ClampPeriods)
        fail($sformatf("clamp released after %0d periods", edges));
    end
    if (out[3] === 1'b1 && previous[3] !== 1'b1 && out[5] !== 1'b0)
      fail("INT rose while clamped");
    if (out[6] !== previous[6] && out[6] === 1'b1) begin
      int restart, updates;
      ready_rises++;
      restart = change_edge > ClampPeriods ? change_edge : ClampPeriods;
      updates = (edges - restart) / 4;
      if (edges % 4 != 0 || updates != ReadyUpdates)
        fail($sformatf("RDY rose %0d periods after its count started", edges - restart));
      if (updates < LockUpdates)
        fail($sformatf("RDY rose after %0d updates, short of the %0d a slow lock needs",
                       updates, LockUpdates));
    end
    if (out[6] !== previous[6] && out[6] === 1'b0 && previous[6] === 1'b1) begin
      if (cause & OnEnLow)
        ready_falls_en++;
      else if (change_edge == edges && (cause & OnRise))
        ready_falls_range++;
      else
        fail("RDY fell with neither EN low nor a change of the sampled RANGE");
    end

    previous = out;
  end

  // waits, each a failure when it runs out
  task automatic wait_output(int index, logic level, int periods, string what);
    int count;
    for (count = 0; count < periods && out[index] !== level; count++)
      @(posedge clk);
    if (out[index] !== level)
      fail($sformatf("%s never came within %0d periods", what, periods));
    else
      #1;
  endtask

  task automatic wait_ready(string what);
    wait_output(6, 1'b1, 4 * ReadyUpdates + ClampPeriods + 8, what);
  endtask

  task automatic periods(int count);
    repeat (count) @(posedge clk);
  endtask

  // EN rises at a set point of the clock
  task automatic enable(logic clock_level);
    if (clock_level) @(posedge clk); else @(negedge clk);
    #10 en = 1'b1;
  endtask

  // scenario
  int want_releases, want_rises, want_falls_range, want_falls_en, want_applies;

  initial begin
    #0 en = 1'b0;
    #330;

    // start with the clock low, RDY, then RANGE both ways
    enable(1'b0);
    want_releases++;
    wait_ready("RDY after the first start");
    want_rises++;
    periods(22);
    #30 range_in = 1'b1;
    wait_output(6, 1'b0, 8, "RDY low after RANGE rose");
    want_falls_range++;
    want_applies++;
    wait_ready("RDY after RANGE rose");
    want_rises++;

    // a RANGE pulse between two update boundaries is never sampled
    @(posedge reset);
    #20 range_in = 1'b0;
    periods(2);
    #20 range_in = 1'b1;
    periods(12);

    #70 range_in = 1'b0;
    wait_output(6, 1'b0, 8, "RDY low after RANGE fell");
    want_falls_range++;
    want_applies++;
    wait_ready("RDY after RANGE fell");
    want_rises++;

    // a second change before RDY restarts the count
    #40 range_in = 1'b1;
    want_falls_range++;
    want_applies++;
    periods(40);
    #40 range_in = 1'b0;
    want_applies++;
    wait_ready("RDY after two changes of RANGE");
    want_rises++;

    // EN low in h0, high again with the clock high and RANGE high
    @(posedge reset);
    #10 en = 1'b0;
    want_falls_en++;
    range_in = 1'b1;
    periods(3);
    enable(1'b1);
    want_releases++;
    want_applies++;
    wait_ready("RDY after a restart in the slow range");
    want_rises++;

    // EN low while INT is high
    @(posedge integrate);
    #10 en = 1'b0;
    want_falls_en++;
    periods(2);

    // EN low again during the clamp, so the release counts from the second rise
    enable(1'b0);
    want_applies++;
    periods(9);
    #25 en = 1'b0;
    periods(2);
    enable(1'b1);
    want_releases++;
    want_applies++;

    // RANGE moved during the clamp and RDY counted from the release
    periods(6);
    #35 range_in = 1'b0;
    want_applies++;
    wait_ready("RDY after a change of RANGE during the clamp");
    want_rises++;
    periods(9);

    // event counts against the scenario
    if (clamp_releases != want_releases)
      fail($sformatf("%0d clamp releases, expected %0d", clamp_releases, want_releases));
    if (ready_rises != want_rises)
      fail($sformatf("%0d RDY rises, expected %0d", ready_rises, want_rises));
    if (ready_falls_range != want_falls_range)
      fail($sformatf("%0d RDY falls on RANGE, expected %0d", ready_falls_range, want_falls_range));
    if (ready_falls_en != want_falls_en)
      fail($sformatf("%0d RDY falls on EN, expected %0d", ready_falls_en, want_falls_en));
    if (range_applies != want_applies)
      fail($sformatf("%0d RANGE changes applied, expected %0d", range_applies, want_applies));
    if (phase_checks < 10000 || edge_checks < 1000 || pulse_checks < 1000)
      fail("too few checks ran");

    $display("duty_pct = %0d", duty_pct);
    $display("phase_checks = %0d", phase_checks);
    $display("overlap_checks = %0d", overlap_checks);
    $display("edge_checks = %0d", edge_checks);
    $display("pulse_checks = %0d", pulse_checks);
    $display("clamp_releases = %0d", clamp_releases);
    $display("ready_rises = %0d", ready_rises);
    $display("ready_falls = %0d", ready_falls_range + ready_falls_en);
    $display("range_applies = %0d", range_applies);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
