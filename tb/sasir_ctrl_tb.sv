// Self-checking testbench of the control logic around a behavioural tuning loop.
`timescale 1ns / 1ps

module sasir_ctrl_tb;

  localparam real PERIOD = 31.25;  // ns
  localparam int SYNC_STAGES = 2;
  localparam int DECIDE_CYCLES = 256;
  localparam int HOLD_CYCLES = 768;
  localparam int QUIET_CYCLES = 32;

  logic clk_ref = 1'b0;
  logic en = 1'b0;
  logic clkok = 1'b0;
  logic up = 1'b0;
  logic dn = 1'b0;
  logic more = 1'b0;
  logic less = 1'b0;
  wire  phi1, phi2, e1, e2, e3, ready;

  sasir_ctrl dut (
      .clk_ref(clk_ref), .en(en), .clkok(clkok), .up(up), .dn(dn), .more(more), .less(less),
      .phi1(phi1), .phi2(phi2), .e1(e1), .e2(e2), .e3(e3), .ready(ready)
  );

  wire [1:0] code = 2'(e1) + 2'(e2) + 2'(e3);
  wire       run = en & clkok;

  // FAILURES
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // REFERENCE CLOCK
  // Edges fall on 3 ns plus multiples of 15.625 ns and the loop model moves on
  // 5 ns plus multiples of 10 ns, so no input ever changes at a clock edge.
  logic ideal = 1'b0;
  logic clock_running = 1'b1;

  initial begin
    #3;
    forever #(PERIOD / 2) ideal = ~ideal;
  end

  always @(ideal or clock_running) clk_ref = ideal & clock_running;

  // BEHAVIOURAL LOOP
  localparam real STEP_US = 0.01;
  localparam real SLEW = 0.1;  // V/us
  localparam real TAU_US = 1.0;  // settling once the slew ends
  localparam real BIAS_US = 1.5;  // bias start-up after en
  localparam real LOCK_BAND = 0.005;  // vtune error at which the lock pair trips
  localparam real UP_HYSTERESIS = 0.008;
  localparam real DN_HYSTERESIS = 0.002;
  localparam real FLOOR = 0.05;
  localparam real DETECT_US = 0.75;  // a detector ramp reaches its threshold
  localparam real STALL_US = 0.2;  // the switched capacitor counts as stopped

  // operating point
  real supply = 1.08;
  real base = 0.55;  // S + V_T
  real dn_overdrive = 0.1;
  real need3 = 0.1;  // overdrive that the loop needs at code 3

  real vtune = 0.0;
  real bias_us = 0.0;
  real phi1_idle = DETECT_US;
  real phi2_idle = DETECT_US;
  logic phi1_seen = 1'b0;
  logic phi2_seen = 1'b0;
  realtime more_kick_end = 0, less_kick_end = 0;  // ripple on the lock pair

  always @(posedge phi1) phi1_seen = 1'b1;
  always @(posedge phi2) phi2_seen = 1'b1;

  // Each step up doubles the driven width, so the overdrive needed halves.
  function automatic real target_of(input logic [1:0] level);
    return base + need3 * 8.0 / real'(1 << level);
  endfunction

  task automatic step_loop;
    real target, settled, rate, error, upper, lower;
    phi1_idle = (phi1 || phi1_seen) ? 0.0 : phi1_idle + STEP_US;
    phi2_idle = (phi2 || phi2_seen) ? 0.0 : phi2_idle + STEP_US;
    phi1_seen = 1'b0;
    phi2_seen = 1'b0;
    clkok = phi1_idle < DETECT_US && phi2_idle < DETECT_US;

    if (!en) begin
      vtune = 0.0;
      bias_us = 0.0;
      {up, dn, more, less} = 4'b0000;
    end else begin
      bias_us += STEP_US;

      // With the switched capacitor stopped, B charges and vtune falls.
      if (phi1_idle < STALL_US && phi2_idle < STALL_US && !$isunknown(code)) target = target_of(code);
      else target = -1.0;
      settled = target < FLOOR ? FLOOR : target > supply - 0.08 ? supply - 0.08 : target;
      if (bias_us > BIAS_US) begin
        rate = (settled - vtune) / TAU_US;
        if (rate > SLEW) rate = SLEW;
        if (rate < -SLEW) rate = -SLEW;
        vtune += rate * STEP_US;
      end

      // lock pair on A against H
      error = target - vtune;
      more  = error > LOCK_BAND || $realtime < more_kick_end;
      less  = error < -LOCK_BAND || $realtime < less_kick_end;

      // window
      upper = supply - 0.15;
      lower = base + dn_overdrive;
      if (vtune > upper) up = 1'b1;
      else if (vtune < upper - UP_HYSTERESIS) up = 1'b0;
      if (vtune < lower) dn = 1'b1;
      else if (vtune > lower + DN_HYSTERESIS) dn = 1'b0;
    end
  endtask

  initial begin
    #5;
    forever begin
      step_loop();
      #10;
    end
  end

  // REFERENCE OF THE SEARCH
  // Cycle by cycle from the rules: the inputs seen through two synchronising
  // stages, a decision every 256 cycles, a step only where the lock pair agrees
  // with the window, and ready after a 768-cycle hold in lock. Lock is
  // registered once more into ready, so ready follows 32 quiet cycles.
  int edges = 0;  // active edges since en and clkok both rose
  int last_step = SYNC_STAGES;
  int code_ref = 2;
  logic ready_ref = 1'b0;
  logic [SYNC_STAGES-1:0] up_pipe = '0, dn_pipe = '0, more_pipe = '0, less_pipe = '0;
  int more_low = 0, less_low = 0;

  // coverage
  int steps_up = 0, steps_down = 0, pinned_low = 0, pinned_high = 0, held_by_lock = 0;
  int ready_rises = 0, phase_checks = 0;

  always @(negedge run) begin
    edges = 0;
    last_step = SYNC_STAGES;
    code_ref = 2;
    ready_ref = 1'b0;
    {up_pipe, dn_pipe, more_pipe, less_pipe} = '0;
    more_low = 0;
    less_low = 0;
    #0.05;
    if (code !== 2'd2 || ready !== 1'b0) fail($sformatf("search not cleared by reset: code %0d, ready %b", code, ready));
  end

  always @(posedge clk_ref) begin : reference
    logic seen_up, seen_dn, seen_more, seen_less, decide, step_up, step_down, locked;
    int code_before;
    logic ready_before;
    if (run) begin
      edges++;
      if (edges > SYNC_STAGES) begin
        seen_up = up_pipe[SYNC_STAGES-1];
        seen_dn = dn_pipe[SYNC_STAGES-1];
        seen_more = more_pipe[SYNC_STAGES-1];
        seen_less = less_pipe[SYNC_STAGES-1];
        locked = more_low >= QUIET_CYCLES - 1 && less_low >= QUIET_CYCLES - 1;
        decide = edges >= SYNC_STAGES + DECIDE_CYCLES && (edges - SYNC_STAGES) % DECIDE_CYCLES == 0;
        step_up = decide && seen_up && !seen_dn && less_low >= QUIET_CYCLES - 1;
        step_down = decide && seen_dn && !seen_up && more_low >= QUIET_CYCLES - 1;

        if (decide && seen_up && !seen_dn && !step_up) held_by_lock++;
        if (decide && seen_dn && !seen_up && !step_down) held_by_lock++;
        if (step_up && code_ref == 3) pinned_high++;
        if (step_down && code_ref == 0) pinned_low++;
        step_up &= code_ref < 3;
        step_down &= code_ref > 0;

        if (step_up || step_down) begin
          code_ref += step_up ? 1 : -1;
          last_step = edges;
          ready_ref = 1'b0;
        end else begin
          ready_ref = edges >= last_step + HOLD_CYCLES && locked;
        end

        more_low = seen_more ? 0 : more_low + 1;
        less_low = seen_less ? 0 : less_low + 1;
        up_pipe = {up_pipe, up};
        dn_pipe = {dn_pipe, dn};
        more_pipe = {more_pipe, more};
        less_pipe = {less_pipe, less};

        code_before = code;
        ready_before = ready;
        #0.05;
        if (code !== code_ref[1:0]) begin
          if (!decide) fail($sformatf("code moved from %0d to %0d between decisions", code_before, code));
          else fail($sformatf("decision gave code %0d where the rules give %0d", code, code_ref));
          code_ref = code;
          last_step = edges;
        end else if (code != code_before) begin
          if (code > code_before) steps_up++;
          else steps_down++;
        end
        if (ready !== ready_ref) fail($sformatf("ready %b where the rules give %b", ready, ready_ref));
        if (ready === 1'b1 && ready_before !== 1'b1) ready_rises++;
      end
    end
  end

  // e1, e2 and e3 form a thermometer code
  always @(e1 or e2 or e3) begin
    #0.01;
    if ((e3 && !e2) || (e2 && !e1)) fail($sformatf("gate enables %b%b%b are no thermometer code", e3, e2, e1));
  end

  // TWO-PHASE CLOCK
  // A clock stop or a change of en starts a new epoch, and a pulse or gap is
  // timed only between two edges of one epoch.
  int epoch = 0;
  realtime phi1_rise = 0, phi1_fall = 0, phi2_rise = 0, phi2_fall = 0;
  int phi1_rise_epoch = -1, phi1_fall_epoch = -1, phi2_rise_epoch = -1, phi2_fall_epoch = -1;

  always @(en) epoch++;

  task automatic check_time(input string what, input realtime start, input int start_epoch,
                            input real expected);
    if (start_epoch != epoch) return;
    phase_checks++;
    if ($realtime - start < expected - 0.001 || $realtime - start > expected + 0.001)
      fail($sformatf("%s of %0.3f ns, not %0.3f ns", what, $realtime - start, expected));
  endtask

  always @(posedge phi1) begin
    check_time("phi1 period", phi1_rise, phi1_rise_epoch, 4 * PERIOD);
    check_time("gap after phi2", phi2_fall, phi2_fall_epoch, PERIOD);
    phi1_rise = $realtime;
    phi1_rise_epoch = epoch;
  end

  always @(negedge phi1) begin
    check_time("phi1 pulse", phi1_rise, phi1_rise_epoch, PERIOD);
    phi1_fall = $realtime;
    phi1_fall_epoch = epoch;
  end

  always @(posedge phi2) begin
    check_time("phi2 period", phi2_rise, phi2_rise_epoch, 4 * PERIOD);
    check_time("gap after phi1", phi1_fall, phi1_fall_epoch, PERIOD);
    phi2_rise = $realtime;
    phi2_rise_epoch = epoch;
  end

  always @(negedge phi2) begin
    check_time("phi2 pulse", phi2_rise, phi2_rise_epoch, PERIOD);
    phi2_fall = $realtime;
    phi2_fall_epoch = epoch;
  end

  always @(phi1 or phi2) if (phi1 === 1'b1 && phi2 === 1'b1) fail("phi1 and phi2 high together");

  // Once en has passed its synchroniser, every reference edge moves exactly
  // one phase, and while en is low both stay low.
  int en_edges = 0;

  always @(negedge en) en_edges = 0;

  always @(posedge clk_ref) begin : phase_steps
    logic [1:0] previous;
    previous = {phi1, phi2};
    if (en) en_edges++;
    #0.05;
    if (!en || en_edges <= SYNC_STAGES) begin
      if ({phi1, phi2} !== 2'b00) fail("a phase is high while the phase generator is held in reset");
    end else if ((previous ^ {phi1, phi2}) !== 2'b01 && (previous ^ {phi1, phi2}) !== 2'b10) begin
      fail($sformatf("phases %b after %b at one edge", {phi1, phi2}, previous));
    end
  end

  // SEQUENCES
  task automatic align;  // to the loop model's grid, clear of every clock edge
    realtime offset;
    offset = $realtime - 5.0 - 10.0 * $floor(($realtime - 5.0) / 10.0);
    #(10.0 - offset + 2.0);
  endtask

  task automatic power_up(input real need, input real point_base, input real point_dn_overdrive);
    align();
    en = 1'b0;
    #1000;
    need3 = need;
    base = point_base;
    dn_overdrive = point_dn_overdrive;
    align();
    en = 1'b1;
  endtask

  task automatic run_us(input real time_us);
    #(time_us * 1000.0);
  endtask

  // Watches the code from power-up and records every step and the first ready.
  int path_steps = 0;
  int wrong_way = 0;
  int goal = 2;
  int last_code = 2;
  real ready_at_us = -1.0;
  realtime since = 0;

  always @(code) begin
    if (!$isunknown(code)) begin
      if (run) begin
        path_steps++;
        if (last_code == goal || (code > last_code) != (goal > last_code)) wrong_way++;
      end
      last_code = code;
    end
  end

  always @(posedge ready) if (ready_at_us < 0) ready_at_us = ($realtime - since) / 1000.0;

  task automatic watch(input int final_code);
    goal = final_code;
    path_steps = 0;
    wrong_way = 0;
    ready_at_us = -1.0;
    since = $realtime;
  endtask

  task automatic report(input string name, input string span);
    string readiness;
    if (ready_at_us < 0) readiness = "never high";
    else readiness = $sformatf("%b, first high at %0.2f us", ready, ready_at_us);
    $display("%-22s code %0d after %0d step(s)%s, ready %s", name, code, path_steps, span, readiness);
  endtask

  task automatic expect_search(input string name, input int final_code, input int steps,
                               input logic final_ready, input real ready_by_us);
    if (code !== 2'(final_code))
      fail($sformatf("%s: final code %0d, expected %0d", name, code, final_code));
    if (path_steps != steps) fail($sformatf("%s: %0d steps, expected %0d", name, path_steps, steps));
    if (wrong_way != 0) fail($sformatf("%s: %0d steps away from code %0d", name, wrong_way, final_code));
    if (ready !== final_ready) fail($sformatf("%s: ready %b at the end, expected %b", name, ready, final_ready));
    if (final_ready && (ready_at_us < 0 || ready_at_us > ready_by_us))
      fail($sformatf("%s: ready at %0.2f us, expected by %0.1f us", name, ready_at_us, ready_by_us));
    report(name, "");
  endtask

  // clock stop in one of the four phases
  task automatic stop_clock(input int phase, input real stop_us);
    logic [1:0] frozen;
    int i;
    if (ready !== 1'b1) fail($sformatf("clock stop %0d: ready already low", phase));
    case (phase)
      0: @(posedge phi1);
      1: @(negedge phi1);
      2: @(posedge phi2);
      default: @(negedge phi2);
    endcase
    @(negedge ideal);
    clock_running = 1'b0;
    epoch++;
    frozen = {phi1, phi2};
    if (frozen !== (phase == 0 ? 2'b10 : phase == 2 ? 2'b01 : 2'b00))
      fail($sformatf("clock stop %0d froze the phases at %b", phase, frozen));

    // clkok must fall within the detector's time, clearing ready and the search
    for (i = 0; i < 100 && clkok; i++) #10;
    if (clkok) fail($sformatf("clock stop %0d: clkok still high after 1 us", phase));
    #1;
    if (ready !== 1'b0 || code !== 2'd2)
      fail($sformatf("clock stop %0d: ready %b and code %0d after clkok fell", phase, ready, code));
    run_us(stop_us - 1.0);
    if ({phi1, phi2} !== frozen) fail($sformatf("clock stop %0d: phases moved without a clock", phase));

    @(negedge ideal);
    clock_running = 1'b1;
    for (i = 0; i < 100 && !clkok; i++) #10;
    if (!clkok) fail($sformatf("clock stop %0d: clkok still low 1 us after the clock returned", phase));
  endtask

  // A loop that needs more than twice the overdrive at which dn asserts,
  // after a step up, cycles. The search must keep to its rules there, and
  // the steps it takes are reported.
  int cycle_steps = 0;

  // SCENARIOS
  initial begin
    int phase;

    // codes 0 to 3 from code 2, and pinned at either end
    power_up(0.1, 0.55, 0.1);
    watch(2);
    run_us(60);
    expect_search("code 2", 2, 0, 1'b1, 26);

    power_up(0.2, 0.55, 0.1);
    watch(3);
    run_us(60);
    expect_search("code 3", 3, 1, 1'b1, 42);

    power_up(0.035, 0.55, 0.1);
    watch(1);
    run_us(60);
    expect_search("code 1", 1, 1, 1'b1, 42);

    power_up(0.018, 0.55, 0.1);
    watch(0);
    run_us(70);
    expect_search("code 0", 0, 2, 1'b1, 50);

    power_up(0.005, 0.55, 0.1);
    watch(0);
    run_us(70);
    expect_search("pinned at 0 in lock", 0, 2, 1'b1, 50);

    power_up(-0.2, 0.55, 0.1);
    watch(0);
    run_us(70);
    expect_search("pinned at 0 on floor", 0, 2, 1'b0, 0);

    power_up(0.4, 0.55, 0.1);
    watch(3);
    run_us(60);
    expect_search("pinned at 3 in lock", 3, 1, 1'b1, 42);

    power_up(0.5, 0.55, 0.1);
    watch(3);
    run_us(60);
    expect_search("pinned at 3 on rail", 3, 1, 1'b0, 0);

    // Ripple that trips the lock pair for a moment in lock drops ready until
    // the pair has been quiet again.
    power_up(0.1, 0.55, 0.1);
    watch(2);
    run_us(30);
    for (phase = 0; phase < 8; phase++) begin
      align();
      if (phase % 2) less_kick_end = $realtime + 20.0 + 30.0 * phase;
      else more_kick_end = $realtime + 20.0 + 30.0 * phase;
      run_us(1.5 + 0.37 * phase);
    end
    run_us(5);
    expect_search("lock pair ripple", 2, 0, 1'b1, 26);

    // A point with a high settled vtune: the first decision finds vtune
    // still slewing below the lower threshold while the loop asks for more.
    power_up(0.0625, 0.75, 0.1);
    watch(2);
    run_us(60);
    expect_search("slewing from power-up", 2, 0, 1'b1, 26);

    // clock loss in each phase and recovery at code 3
    power_up(0.2, 0.55, 0.1);
    watch(3);
    run_us(50);
    expect_search("before clock stops", 3, 1, 1'b1, 42);
    for (phase = 0; phase < 4; phase++) begin
      stop_clock(phase, 3.0);
      watch(3);
      run_us(45);
      expect_search($sformatf("after clock stop %0d", phase), 3, 1, 1'b1, 34);
    end

    // en low, once with phi1 high and once between phases
    for (phase = 0; phase < 2; phase++) begin
      if (phase == 0) @(posedge phi1);
      else @(negedge phi2);
      #10;
      en = 1'b0;
      #1;
      if ({phi1, phi2, ready} !== 3'b000 || code !== 2'd2)
        fail($sformatf("en low left phases %b, ready %b, code %0d", {phi1, phi2}, ready, code));
      run_us(2);
      align();
      en = 1'b1;
      watch(3);
      run_us(50);
      expect_search($sformatf("after en pulse %0d", phase), 3, 1, 1'b1, 42);
    end

    // a cycling loop: code 2 needs 0.39 V of overdrive, code 3 0.195 V,
    // with dn at 0.2 V
    power_up(0.195, 0.55, 0.2);
    watch(2);
    run_us(100);
    cycle_steps = path_steps;
    report("cycling point", " in 100 us");

    // coverage
    if (steps_up == 0 || steps_down == 0) fail("the search never stepped both ways");
    if (pinned_low == 0 || pinned_high == 0) fail("the search was never held at code 0 and at code 3");
    if (held_by_lock == 0) fail("the lock pair never held back a step");
    if (ready_rises < 10) fail("ready rose too seldom to be checked");
    if (phase_checks < 1000) fail("too few phase pulses were timed");
    $display("steps %0d up and %0d down, %0d held at a rail, %0d held by the lock pair, %0d phase times",
             steps_up, steps_down, pinned_low + pinned_high, held_by_lock, phase_checks);

    $display("cycle_steps = %0d", cycle_steps);
    $display("failures = %0d", failures);
    $finish;
  end

  // Every sequence is bounded; this only stops a hung bench without a figure.
  initial begin
    #5ms;
    $display("sasir_ctrl_tb: time limit reached");
    $fatal(1);
  end

endmodule
