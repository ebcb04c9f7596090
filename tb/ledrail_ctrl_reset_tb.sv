`timescale 1ps / 1ps

module ledrail_ctrl_reset_tb;

  localparam int HALF_PS = 10000;        // 50 MHz
  localparam int CASES = 4;
  localparam int RUN_CYCLES = 40;        // after EN rises, past the release
  localparam int REPORT_LIMIT = 10;

  // Each case has its own instance, so that each starts from power-up
  logic [CASES-1:0] clk;
  logic [CASES-1:0] en;
  logic [CASES-1:0] rng;
  wire  [CASES-1:0] run0;
  wire  [CASES-1:0] run1;

  for (genvar i = 0; i < CASES; i++) begin : dut
    ledrail_ctrl ctrl (.clk(clk[i]), .en(en[i]), .rng(rng[i]), .run0(run0[i]), .run1(run1[i]));
  end

  string case_names[CASES] = '{
    "EN falls with CLK running",
    "EN falls with CLK stopped high",
    "EN falls with CLK stopped low",
    "EN low from power-up with CLK stopped"
  };

  int samples;
  int unknowns;

  typedef enum int {UNSAMPLED, KNOWN, LOW} expect_t;

  // While EN is low an output must be a known 0, after EN rises a known 0 or 1
  task automatic sample(input int index, input expect_t expected, input string when);
    logic [1:0] outputs;
    int bad;
    if (expected == UNSAMPLED)
      return;
    outputs = {run1[index], run0[index]};
    bad = 0;
    for (int bit_index = 0; bit_index < 2; bit_index++) begin
      samples++;
      if (expected == LOW ? outputs[bit_index] !== 1'b0 : $isunknown(outputs[bit_index]))
        bad++;
    end
    if (bad > 0) begin
      if (unknowns < REPORT_LIMIT)
        $display("RESET FAIL at %0.3f ns, %s, %s: run0 %b run1 %b",
                 $time / 1000.0, case_names[index], when, run0[index], run1[index]);
      unknowns += bad;
    end
  endtask

  // One clock period, sampled after each edge and between them
  task automatic cycle(input int index, input expect_t expected, input string when,
                       input bit toggle_rng = 1'b0);
    clk[index] = 1'b1;
    #1;
    sample(index, expected, when);
    #(HALF_PS - 1);
    clk[index] = 1'b0;
    #1;
    sample(index, expected, when);
    #(HALF_PS / 2);
    sample(index, expected, when);
    if (toggle_rng)
      rng[index] = !rng[index];
    #(HALF_PS / 2 - 1);
  endtask

  task automatic run_case(input int index);
    int count;

    // POWER-UP
    // CLK runs with EN and RNG unknown in the running and stopped cases
    if (index < 3) begin
      for (count = 0; count < 3; count++)
        cycle(index, UNSAMPLED, "power-up");
    end

    // EN FALLS
    case (index)
      0: begin
        clk[index] = 1'b1;
        #(HALF_PS / 3);
        en[index] = 1'b0;
        #1;
        sample(index, LOW, "1 ps after EN fell");
        #(HALF_PS - HALF_PS / 3 - 1);
        clk[index] = 1'b0;
        #HALF_PS;
        for (count = 0; count < 5; count++)
          cycle(index, LOW, "EN low, CLK running");
      end
      1, 2: begin
        clk[index] = (index == 1);
        #(7 * HALF_PS);
        en[index] = 1'b0;
        #1;
        sample(index, LOW, "1 ps after EN fell, CLK stopped");
        for (count = 0; count < 10; count++) begin
          #(3 * HALF_PS);
          sample(index, LOW, "EN low, CLK stopped");
        end
        if (index == 1) begin
          clk[index] = 1'b0;
          #1;
          sample(index, LOW, "EN low, CLK restarted");
          #(HALF_PS - 1);
        end
        for (count = 0; count < 3; count++)
          cycle(index, LOW, "EN low, CLK restarted");
      end
      default: begin
        clk[index] = 1'b0;
        #HALF_PS;
        en[index] = 1'b0;
        #1;
        sample(index, LOW, "1 ps after EN was first driven");
        for (count = 0; count < 10; count++) begin
          #(3 * HALF_PS);
          sample(index, LOW, "EN low, CLK stopped");
        end
        for (count = 0; count < 3; count++)
          cycle(index, LOW, "EN low, CLK started");
      end
    endcase

    // EN RISES WITH CLK RUNNING
    rng[index] = 1'b1;
    #(HALF_PS / 4);
    en[index] = 1'b1;
    #(HALF_PS / 4);
    for (count = 0; count < RUN_CYCLES; count++)
      cycle(index, KNOWN, "after EN rose", count % 3 == 1);
  endtask

  int index;

  initial begin
    samples = 0;
    unknowns = 0;
    clk = '0;
    en = 'x;
    rng = 'x;
    #1000;

    for (index = 0; index < CASES; index++)
      run_case(index);

    // RESULT
    if (samples == 0) begin
      unknowns++;
      $display("RESET FAIL: no output was sampled");
    end
    $display("outputs sampled: %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
