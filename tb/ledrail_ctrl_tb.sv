`timescale 1ps / 1ps

module ledrail_ctrl_tb;

  parameter int FIRST_SEED = 1;
  parameter int SEED_COUNT = 4;
  parameter int SLOTS = 20000;           // clock half periods, or clock stops, per seed
  parameter int REPORT_LIMIT = 10;

  localparam int HALF_PS = 10000;        // 50 MHz
  localparam int REST_PS = 16 * HALF_PS; // rails at rest 8 clocks after EN rises
  localparam int RELEASE_EDGES = 9;      // run0 rises on this CLK rise after EN rises
  localparam int NEAR_PS = 5;            // "just before" and "just after" an edge
  localparam int MAX_EVENTS = 4;

  logic clk;
  logic en;
  logic rng;
  wire  run0;
  wire  run1;

  ledrail_ctrl dut (.clk(clk), .en(en), .rng(rng), .run0(run0), .run1(run1));

  // REFERENCE MODEL
  // The count of CLK rises since EN rose is known only as a range, and a sample
  // as x, where an input changes in the same time step as a CLK rise: zero-delay
  // simulation may take either order, so the model keeps both outcomes.
  typedef struct packed {
    logic [3:0] fewest;    // CLK rises seen with EN high
    logic [3:0] most;
    logic       newer;     // RNG at the last CLK rise
    logic       older;     // RNG at the rise before it
  } model_t;

  function automatic model_t cleared();
    model_t m;
    m.fewest = 0;
    m.most = 0;
    m.newer = 1'b0;
    m.older = 1'b0;
    return m;
  endfunction

  function automatic model_t powered_up();
    model_t m;
    m.fewest = 0;
    m.most = RELEASE_EDGES;
    m.newer = 1'bx;
    m.older = 1'bx;
    return m;
  endfunction

  function automatic model_t clock_rise(model_t m, logic en_level, logic rng_level);
    model_t next = m;
    if (en_level !== 1'b1)
      return m;
    if (m.fewest < RELEASE_EDGES)
      next.fewest = m.fewest + 1;
    if (m.most < RELEASE_EDGES)
      next.most = m.most + 1;
    next.older = m.newer;
    next.newer = rng_level;
    return next;
  endfunction

  function automatic model_t either(model_t a, model_t b);
    model_t m;
    m.fewest = (a.fewest < b.fewest) ? a.fewest : b.fewest;
    m.most = (a.most > b.most) ? a.most : b.most;
    m.newer = (a.newer === b.newer) ? a.newer : 1'bx;
    m.older = (a.older === b.older) ? a.older : 1'bx;
    return m;
  endfunction

  function automatic logic expected_run0(model_t m);
    if (m.fewest >= RELEASE_EDGES)
      return 1'b1;
    if (m.most < RELEASE_EDGES)
      return 1'b0;
    return 1'bx;
  endfunction

  model_t model;

  // CHECKS
  int checks;
  int failures;
  bit armed;                 // set once EN has first been driven low
  longint en_rise_ps;
  longint en_fall_ps;
  longint clk_rise_ps;

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL at %0.3f ns: %s (en %b clk %b rng %b run0 %b run1 %b)",
               $time / 1000.0, what, en, clk, rng, run0, run1);
  endtask

  task automatic check_output(input string name, input logic actual, input logic expected);
    checks++;
    if (expected === 1'bx) begin
      if (armed && actual !== 1'b0 && actual !== 1'b1)
        fail($sformatf("%s unknown", name));
    end else if (actual !== expected) begin
      fail($sformatf("%s is %b, model expects %b", name, actual, expected));
    end
  endtask

  task automatic check_model();
    check_output("run0", run0, expected_run0(model));
    check_output("run1", run1, model.older);
  endtask

  // Outputs may move only in the time step of a CLK rise or an EN fall
  always @(run0 or run1) begin
    if (armed) begin
      checks++;
      if ($time != clk_rise_ps && $time != en_fall_ps)
        fail("output changed away from a CLK rise and an EN fall");
    end
  end

  // The release must wait for the rails to come to rest. Where a CLK rise and an
  // EN fall share a time step, run0 may pulse for no time, so that step is left out.
  always @(posedge run0) begin
    if (armed && $time != en_fall_ps) begin
      checks++;
      if (en !== 1'b1)
        fail("run0 rose while EN was not high");
      else if ($time - en_rise_ps < REST_PS)
        fail($sformatf("run0 released %0.3f ns after EN rose", ($time - en_rise_ps) / 1000.0));
    end
  end

  // COVERAGE
  typedef enum int {
    EN_FALL_CLK_HIGH, EN_FALL_CLK_LOW, EN_FALL_STOPPED_HIGH, EN_FALL_STOPPED_LOW,
    EN_FALL_COUNTING, EN_FALL_RELEASED,
    EN_RISE_CLK_HIGH, EN_RISE_CLK_LOW, EN_RISE_AT_CLK_RISE,
    RNG_BEFORE_RISE, RNG_AFTER_RISE, RNG_BETWEEN_EDGES, RNG_AT_CLK_RISE,
    CLK_RESTART, RUN0_RELEASE, COVER_COUNT
  } cover_t;

  int covered[COVER_COUNT];
  string cover_names[COVER_COUNT] = '{
    "EN fall, CLK high", "EN fall, CLK low", "EN fall, CLK stopped high", "EN fall, CLK stopped low",
    "EN fall during the rest count", "EN fall after the release",
    "EN rise, CLK high", "EN rise, CLK low", "EN rise at a CLK rise",
    "RNG just before a CLK rise", "RNG just after a CLK rise", "RNG between edges", "RNG at a CLK rise",
    "CLK restart with EN low", "run0 release"
  };

  always @(posedge run0)
    if (armed && run0 === 1'b1)
      covered[RUN0_RELEASE]++;

  // STIMULUS
  int seed;
  bit running;               // CLK toggles at each slot start
  int en_left;               // slots until the next EN change
  int stop_left;             // slots until a stopped CLK restarts
  int event_count;
  int offsets[MAX_EVENTS];   // ps from the slot start, 0 with the CLK edge
  bit is_en[MAX_EVENTS];

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  function automatic int en_high_slots();
    case (pick(4))
      0: return 1 + pick(15);                      // falls before the release
      1: return 2 * RELEASE_EDGES - 3 + pick(6);   // falls around the release
      default: return 20 + pick(100);
    endcase
  endfunction

  function automatic int en_low_slots();
    return (pick(4) == 0) ? 1 : 1 + pick(30);
  endfunction

  // An offset in the slot, drawn near either end or anywhere between
  function automatic int draw_offset(input int length, input bit edge_here, input bit allow_zero);
    case (pick(8))
      0: return (edge_here && allow_zero) ? 0 : 2 + pick(NEAR_PS - 1);
      1, 2: return 2 + pick(NEAR_PS - 1);
      3, 4: return length - 2 - pick(NEAR_PS - 1);
      default: return 2 + pick(length - 3);
    endcase
  endfunction

  task automatic add_event(input int offset, input bit en_event);
    offsets[event_count] = offset;
    is_en[event_count] = en_event;
    event_count++;
  endtask

  // Sorts the events and spaces them 2 ps apart inside the slot, so that each
  // check 1 ps after an event comes before the next one
  task automatic order_events(input int length);
    int i, j, offset, last;
    bit en_event;
    for (i = 1; i < event_count; i++)
      for (j = i; j > 0 && offsets[j - 1] > offsets[j]; j--) begin
        offset = offsets[j];
        offsets[j] = offsets[j - 1];
        offsets[j - 1] = offset;
        en_event = is_en[j];
        is_en[j] = is_en[j - 1];
        is_en[j - 1] = en_event;
      end
    for (i = event_count - 1; i >= 0; i--) begin
      last = length - 2 - 2 * (event_count - 1 - i);
      if (offsets[i] > last)
        offsets[i] = last;
    end
    for (i = 1; i < event_count; i++)
      if (offsets[i] < offsets[i - 1] + 2)
        offsets[i] = offsets[i - 1] + 2;
  endtask

  task automatic note_en_change(input logic level, input bit at_rise);
    if (level === 1'b0) begin
      if (!running)
        covered[clk ? EN_FALL_STOPPED_HIGH : EN_FALL_STOPPED_LOW]++;
      else
        covered[clk ? EN_FALL_CLK_HIGH : EN_FALL_CLK_LOW]++;
      covered[(run0 === 1'b1) ? EN_FALL_RELEASED : EN_FALL_COUNTING]++;
    end else if (at_rise) begin
      covered[EN_RISE_AT_CLK_RISE]++;
    end else begin
      covered[clk ? EN_RISE_CLK_HIGH : EN_RISE_CLK_LOW]++;
    end
  endtask

  task automatic drive_en(input logic level);
    en = level;
    if (level === 1'b1)
      en_rise_ps = $time;
    else
      en_fall_ps = $time;
  endtask

  // CLK edge and an input change in one time step, in either order
  task automatic edge_with_input(input bit en_event);
    model_t input_first, edge_first;
    logic rising, en_next, rng_next;
    rising = !clk;
    en_next = en_event ? !en : en;
    rng_next = en_event ? rng : !rng;
    edge_first = rising ? clock_rise(model, en, rng) : model;
    edge_first = (en_next === 1'b0) ? cleared() : edge_first;
    input_first = (en_next === 1'b0) ? cleared() : model;
    input_first = rising ? clock_rise(input_first, en_next, rng_next) : input_first;
    model = either(edge_first, input_first);
    if (en_event)
      note_en_change(en_next, rising);
    else if (rising)
      covered[RNG_AT_CLK_RISE]++;
    if (rising)
      clk_rise_ps = $time;
    if (pick(2)) begin
      clk = !clk;
      #0;
      if (en_event) drive_en(en_next); else rng = rng_next;
    end else begin
      if (en_event) drive_en(en_next); else rng = rng_next;
      #0;
      clk = !clk;
    end
  endtask

  task automatic toggle_clock();
    if (!clk) begin
      clk_rise_ps = $time;
      model = clock_rise(model, en, rng);
    end
    clk = !clk;
  endtask

  task automatic input_change(input bit en_event, input int offset, input int length,
                              input bit slot_rises);
    if (en_event) begin
      note_en_change(!en, 1'b0);
      drive_en(!en);
      if (en === 1'b0)
        model = cleared();
    end else begin
      if (offset <= NEAR_PS && slot_rises)
        covered[RNG_AFTER_RISE]++;
      else if (offset >= length - NEAR_PS && running && clk === 1'b0)
        covered[RNG_BEFORE_RISE]++;
      else
        covered[RNG_BETWEEN_EDGES]++;
      rng = !rng;
    end
  endtask

  task automatic run_slot();
    int length, elapsed, i, en_changes, rng_changes;
    bit edge_here, slot_rises;
    en_changes = 0;

    // CLOCK STOPS AND RESTARTS
    // The clock also stops just before some EN falls, though CLK must run while
    // EN is high, so that the clear is seen to work without a clock.
    if (running && en === 1'b0 && en_left > 0 && pick(12) == 0) begin
      running = 0;
      stop_left = 1 + pick(4);
    end else if (running && en === 1'b1 && en_left == 0 && pick(4) == 0) begin
      running = 0;
      stop_left = 1 + pick(4);
    end else if (!running && stop_left == 0) begin
      running = 1;
      covered[CLK_RESTART]++;
    end
    edge_here = running;
    slot_rises = running && !clk;
    length = running ? HALF_PS : 1000 + pick(40 * HALF_PS);

    // EVENTS IN THIS SLOT
    // EN rises only with the clock running
    event_count = 0;
    if (en_left == 0 && (running || en === 1'b1))
      en_changes = 1;
    else if (running && pick(40) == 0)
      en_changes = 2;                              // a pulse inside the slot
    for (i = 0; i < en_changes; i++)
      add_event(draw_offset(length, edge_here, i == 0), 1'b1);
    rng_changes = (pick(3) == 0) ? 0 : 1 + pick(2);
    for (i = 0; i < rng_changes; i++)
      add_event(draw_offset(length, edge_here, en_changes == 0 && i == 0), 1'b0);
    order_events(length);
    if (en_changes == 1)
      en_left = (en === 1'b1) ? en_low_slots() : en_high_slots();
    else if (en_left > 0)
      en_left--;

    // APPLY AND CHECK
    elapsed = 0;
    i = 0;
    if (edge_here) begin
      if (event_count > 0 && offsets[0] == 0) begin
        edge_with_input(is_en[0]);
        i = 1;
      end else begin
        toggle_clock();
      end
      #1;
      elapsed = 1;
      check_model();
    end
    for (; i < event_count; i++) begin
      #(offsets[i] - elapsed);
      input_change(is_en[i], offsets[i], length, slot_rises);
      #1;
      elapsed = offsets[i] + 1;
      check_model();
    end
    #(length - elapsed);
    if (!running && stop_left > 0)
      stop_left--;
  endtask

  // SEEDS
  int run;
  int slot;
  int item;

  initial begin
    checks = 0;
    failures = 0;
    armed = 0;
    model = powered_up();
    clk = 1'b0;
    en = 1'b1;
    rng = 1'b0;
    en_rise_ps = 0;
    en_fall_ps = -1;
    clk_rise_ps = -1;
    for (item = 0; item < COVER_COUNT; item++)
      covered[item] = 0;
    #1000;

    for (run = 0; run < SEED_COUNT; run++) begin
      seed = FIRST_SEED + run;

      // Each seed starts with EN low and the clock running
      drive_en(1'b0);
      model = cleared();
      armed = 1;
      #1;
      check_model();
      running = 1;
      stop_left = 0;
      en_left = en_low_slots();
      #(HALF_PS - 1);

      for (slot = 0; slot < SLOTS; slot++)
        run_slot();
      $display("seed %0d: %0d slots, %0d checks so far", FIRST_SEED + run, SLOTS, checks);
    end

    // RESULT
    for (item = 0; item < COVER_COUNT; item++) begin
      $display("covered %s: %0d", cover_names[item], covered[item]);
      if (covered[item] == 0) begin
        failures++;
        $display("FAIL: no case of %s", cover_names[item]);
      end
    end
    if (checks == 0) begin
      failures++;
      $display("FAIL: no checks ran");
    end
    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
