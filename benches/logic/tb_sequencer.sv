// Self-checking testbench of the sequencer, acting as the MDAC and comparators.

`timescale 1ns / 1ps

module tb_sequencer;

  localparam real PERIOD = 250.0;
  localparam int  S_MAX = 16400;
  localparam int  MAX_CLOCKS = 500000;  // watchdog

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [4:0] thermo = 5'bx;
  logic       samp, amp, res, done;
  logic       first, samp_held, res_held, parity;
  logic [9:0] code;

  sequencer dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .thermo    (thermo),
    .samp      (samp),
    .amp       (amp),
    .res       (res),
    .first     (first),
    .samp_held (samp_held),
    .res_held  (res_held),
    .parity    (parity),
    .code      (code),
    .done      (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // SCORE
  int failures = 0;
  int unknown_outputs = 0;
  int conversions_checked = 0;
  int clocks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // REFERENCE
  function automatic int floor_div(input longint a, input longint b);
    longint q;
    q = a / b;
    if ((a % b != 0) && ((a < 0) != (b < 0)))
      q = q - 1;
    return int'(q);
  endfunction

  function automatic int digit_at(input logic [31:0] digits, input int k);
    logic [3:0] nibble;
    nibble = digits[4 * (k - 1) +: 4];
    return int'($signed(nibble));
  endfunction

  function automatic int sum_of(input logic [31:0] digits);
    int s;
    s = 0;
    for (int k = 1; k <= 8; k++)
      s = 3 * s + digit_at(digits, k);
    return s;
  endfunction

  function automatic int clamp_code(input int value);
    if (value < 0)
      return 0;
    if (value > 1023)
      return 1023;
    return value;
  endfunction

  function automatic int reference_code(input int s);
    return clamp_code(512 + floor_div(256 * longint'(s), 6561));
  endfunction

  function automatic logic [4:0] thermometer(input int c, input bit bubble);
    int         ones;
    logic [4:0] pattern;
    int         placed;
    ones = (c + 5) / 2;
    if (!bubble)
      return 5'((1 << ones) - 1);
    pattern = 5'b0;
    placed = 0;
    while (placed < ones) begin
      int position;
      position = $urandom % 5;
      if (!pattern[position]) begin
        pattern[position] = 1'b1;
        placed++;
      end
    end
    return pattern;
  endfunction

  // CONVERSION PLAN
  // Each planned conversion is eight 4-bit digits (c1 in the low nibble) and an
  // optional ideal code (-1 when the digits do not come from an analog input).
  logic [31:0] plan_digits[$];
  int          plan_ideal[$];
  bit          bubbles = 1'b0;
  bit          x_thermo = 1'b1;       // thermo in reset: X or random

  function automatic logic [31:0] pack_digit(input logic [31:0] digits, input int k, input int c);
    logic [31:0] result;
    result = digits;
    result[4 * (k - 1) +: 4] = 4'(c);
    return result;
  endfunction

  // ANALOG SIDE
  // The comparators strobe at every edge that ends samp or res, and their latches
  // hold thermo until the next strobe. The sequencer schedule is the bench's own.
  int          edge_count = 0;   // rising edges since rst_n rose
  logic [31:0] live_digits;
  int          live_ideal;
  bit          live_planned;
  int          expect_code;
  int          expect_ideal;
  int          last_code;
  bit          code_known;
  bit          reset_seen = 1'b0;

  always @(posedge clk) begin
    int prior_phase;
    int step;
    clocks++;
    if (rst_n === 1'b1) begin
      edge_count++;
      prior_phase = (edge_count - 1) % 16;
      if (prior_phase % 2 == 1) begin
        step = (prior_phase + 1) / 2;  // strobe of c(step)
        if (prior_phase == 1) begin
          if (plan_digits.size() > 0) begin
            live_digits  = plan_digits.pop_front();
            live_ideal   = plan_ideal.pop_front();
            live_planned = 1'b1;
          end else begin
            live_digits  = 32'b0;
            live_ideal   = -1;
            live_planned = 1'b0;
            for (int k = 1; k <= 8; k++)
              live_digits = pack_digit(live_digits, k, 2 * int'($urandom % 6) - 5);
          end
        end
        thermo <= #2 thermometer(digit_at(live_digits, step), bubbles || !live_planned);
        if (step == 8) begin
          expect_code  = reference_code(sum_of(live_digits));
          expect_ideal = live_ideal;
        end
      end
    end else if (rst_n === 1'b0) begin
      edge_count = 0;
      thermo <= #2 (x_thermo ? 5'bx : 5'($urandom));
    end
  end

  // OUTPUT CHECKS
  // Sampled mid-period, when every registered output is settled.
  logic last_parity = 1'bx;

  always @(negedge clk) begin
    int phase;
    bit expect_done;
    bit after_conversion;
    if (reset_seen) begin
      if ((^{samp, amp, res, first, samp_held, res_held, parity, code, done}) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 5)
          $display("UNKNOWN at %0t ns: samp %b amp %b res %b first %b held %b%b parity %b code %b done %b",
                   $time, samp, amp, res, first, samp_held, res_held, parity, code, done);
      end
    end
    // parity toggles at every edge, in reset too
    if (clocks > 1 && parity !== !last_parity)
      fail($sformatf("parity %b after %b", parity, last_parity));
    last_parity = parity;
    if (rst_n === 1'b0) begin
      if (samp !== 1'b1 || amp !== 1'b0 || res !== 1'b0 || done !== 1'b0)
        fail("reset does not hold the sample step");
      if (first !== 1'b0 || samp_held !== 1'b1 || res_held !== 1'b0)
        fail("reset does not clear the phase state");
      if (code !== 10'd0)
        fail($sformatf("code %0d in reset", code));
    end else if (rst_n === 1'b1 && reset_seen) begin
      phase = edge_count % 16;
      after_conversion = edge_count >= 16;
      if (samp !== (phase < 2))
        fail($sformatf("samp %b in phase %0d", samp, phase));
      if (amp !== (phase >= 2 && phase % 2 == 0))
        fail($sformatf("amp %b in phase %0d", amp, phase));
      if (res !== (phase >= 2 && phase % 2 == 1))
        fail($sformatf("res %b in phase %0d", res, phase));
      if (first !== (phase % 2 == 0 && (phase != 0 || after_conversion)))
        fail($sformatf("first %b in phase %0d", first, phase));
      if (samp_held !== (phase <= 2))
        fail($sformatf("samp_held %b in phase %0d", samp_held, phase));
      if (res_held !== (phase >= 3 || (phase == 0 && after_conversion)))
        fail($sformatf("res_held %b in phase %0d", res_held, phase));
      expect_done = (edge_count >= 17) && (phase == 1);
      if (done !== expect_done)
        fail($sformatf("done %b after %0d clocks", done, edge_count));
      if (expect_done) begin
        conversions_checked++;
        if (code !== 10'(expect_code))
          fail($sformatf("code %0d, reference %0d", code, expect_code));
        if (expect_ideal >= 0 && (int'(code) - expect_ideal > 1 || expect_ideal - int'(code) > 1))
          fail($sformatf("code %0d, ideal %0d", code, expect_ideal));
        last_code  = int'(code);
        code_known = 1'b1;
      end else if (code_known && code !== 10'(last_code)) begin
        fail("code changed without done");
      end
    end
  end

  // Catch a reset that does not act at once. The cleared code must then hold until the
  // first done of a whole conversion.
  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    code_known = 1'b1;
    last_code  = 0;
    #1;
    if (samp !== 1'b1 || amp !== 1'b0 || res !== 1'b0 || done !== 1'b0 || code !== 10'd0
        || first !== 1'b0 || samp_held !== 1'b1 || res_held !== 1'b0)
      fail("asynchronous reset did not act");
  end

  always @(posedge clk) begin
    if (clocks > MAX_CLOCKS) begin
      $display("watchdog: bench stopped after %0d clocks", clocks);
      $finish;
    end
  end

  // STIMULUS HELPERS
  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task drain_plan;
    while (plan_digits.size() > 0)
      @(posedge clk);
    // let the last planned conversion reach its done
    wait_clocks(20);
  endtask

  // S SWEEP
  // Reachability by dynamic programming over the digit count; index is S + S_MAX.
  bit reach[0:8][0:2 * S_MAX];
  int reachable_even;
  int reachable_odd;

  task automatic build_reach;
    for (int k = 0; k <= 8; k++)
      for (int i = 0; i <= 2 * S_MAX; i++)
        reach[k][i] = 1'b0;
    reach[0][S_MAX] = 1'b1;
    for (int k = 1; k <= 8; k++)
      for (int i = 0; i <= 2 * S_MAX; i++)
        if (reach[k - 1][i])
          for (int c = -5; c <= 5; c += 2) begin
            int s;
            s = 3 * (i - S_MAX) + c;
            if (s >= -S_MAX && s <= S_MAX)
              reach[k][s + S_MAX] = 1'b1;
          end
  endtask

  function automatic logic [31:0] digits_for_sum(input int target);
    logic [31:0] digits;
    int          s;
    int          choices[0:5];
    int          count;
    digits = 32'b0;
    s = target;
    for (int k = 8; k >= 1; k--) begin
      count = 0;
      for (int c = -5; c <= 5; c += 2)
        if ((s - c) % 3 == 0 && (s - c) / 3 >= -S_MAX && (s - c) / 3 <= S_MAX
            && reach[k - 1][(s - c) / 3 + S_MAX]) begin
          choices[count] = c;
          count++;
        end
      if (count == 0)
        return 32'hFFFF_FFFF;
      digits = pack_digit(digits, k, choices[$urandom % count]);
      s = (s - digit_at(digits, k)) / 3;
    end
    return digits;
  endfunction

  // IDEAL INPUTS
  // Residues in units of Vref; thresholds at 0, +-1/3, +-2/3 plus an error.
  real threshold_error[1:5];

  function automatic logic [31:0] digits_for_input(input real x);
    logic [31:0] digits;
    real         r;
    int          ones;
    int          c;
    digits = 32'b0;
    r = x;
    for (int k = 1; k <= 8; k++) begin
      ones = 0;
      for (int i = 1; i <= 5; i++)
        if (r > (i - 3) / 3.0 + threshold_error[i])
          ones++;
      c = 2 * ones - 5;
      digits = pack_digit(digits, k, c);
      r = 3.0 * r - c / 2.0;
    end
    return digits;
  endfunction

  function automatic int ideal_code(input real x);
    return clamp_code(512 + int'($floor(512.0 * x)));
  endfunction

  task plan_inputs(input int points);
    real x;
    for (int j = 0; j < points; j++) begin
      x = -1.0 + 2.0 * j / (points - 1);
      plan_digits.push_back(digits_for_input(x));
      plan_ideal.push_back(ideal_code(x));
    end
  endtask

  // TESTS
  initial begin
    logic [31:0] digits;
    real         limit;

    limit = 0.16;  // just inside the redundancy of 1/6

    // power-up with unknown thermo, then reset
    #(PERIOD * 1.3);
    rst_n = 1'b0;
    wait_clocks(3);
    x_thermo = 1'b0;
    wait_clocks(3);
    x_thermo = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;

    // random digits with bubbles right after reset
    wait_clocks(16 * 4);

    // every reachable S
    build_reach;
    reachable_even = 0;
    reachable_odd = 0;
    for (int s = -S_MAX; s <= S_MAX; s++)
      if (reach[8][s + S_MAX]) begin
        if (s % 2 == 0)
          reachable_even++;
        else
          reachable_odd++;
      end
    $display("reachable S: %0d even, %0d odd (of %0d even values in range)",
             reachable_even, reachable_odd, S_MAX + 1);
    if (reachable_odd != 0)
      fail("odd S reachable");
    bubbles = 1'b1;
    for (int s = -S_MAX; s <= S_MAX; s += 2) begin
      if (!reach[8][s + S_MAX])
        continue;
      digits = digits_for_sum(s);
      if (digits === 32'hFFFF_FFFF || sum_of(digits) != s) begin
        fail($sformatf("no digit sequence for S = %0d", s));
        continue;
      end
      plan_digits.push_back(digits);
      plan_ideal.push_back(-1);
    end
    drain_plan;
    $display("S sweep done after %0d conversions", conversions_checked);

    // ideal inputs with threshold errors inside the redundancy
    bubbles = 1'b0;
    for (int set = 0; set < 8; set++) begin
      for (int i = 1; i <= 5; i++)
        case (set)
          0: threshold_error[i] = 0.0;
          1: threshold_error[i] = limit;
          2: threshold_error[i] = -limit;
          3: threshold_error[i] = (i % 2 == 0) ? limit : -limit;
          4: threshold_error[i] = (i % 2 == 0) ? -limit : limit;
          default: threshold_error[i] = limit * (int'($urandom % 2001) - 1000) / 1000.0;
        endcase
      plan_inputs(257);
    end
    drain_plan;
    $display("ideal inputs done after %0d conversions", conversions_checked);

    // resets in the middle of conversions, thermo random then X
    for (int trial = 0; trial < 32; trial++) begin
      x_thermo = trial % 2;
      // assert away from both clock edges to avoid a race with the checks
      wait_clocks($urandom % 16);
      #(5 + ($urandom % 2) * 125 + $urandom % 110);
      rst_n = 1'b0;
      wait_clocks(1 + $urandom % 3);
      @(negedge clk);
      rst_n = 1'b1;
      wait_clocks(16 * (1 + $urandom % 3) + 2);
    end

    // a reset across the done clock
    wait (edge_count % 16 == 1 && edge_count >= 17);
    #(PERIOD / 4);
    rst_n = 1'b0;
    wait_clocks(2);
    @(negedge clk);
    rst_n = 1'b1;
    wait_clocks(40);

    // FIGURES
    $display("conversions checked = %0d", conversions_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic bench complete");
    $finish;
  end

endmodule
