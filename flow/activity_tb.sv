// Converter stand-in that runs the routed sequencer netlist for its switching activity.

`timescale 1ns / 1ps

module activity_tb;

  localparam real PERIOD = 250.0;
  localparam int  WARMUP_CLOCKS = 40;
  localparam int  CONVERSIONS = 64;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] thermo = 5'b0;
  logic       samp, amp, res, first, samp_held, res_held, parity, done;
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

  // ANALOG SIDE
  // A new input, uniform over the range, is sampled every conversion. The comparators
  // decide on the ideal residue 10 ns after each edge that ends samp or res.
  int  edge_count = 0;
  int  seed = 7;
  real residue;
  int  sum;
  int  expected[$];

  always @(posedge clk) begin
    int phase;
    int ones;
    int digit;
    if (rst_n) begin
      phase = edge_count % 16;
      edge_count++;
      if (phase % 2 == 1) begin
        if (phase == 1) begin
          residue = ($dist_uniform(seed, -9500, 9500)) / 10000.0;
          sum = 0;
        end
        ones = 0;
        for (int i = 1; i <= 5; i++)
          if (residue > (i - 3) / 3.0)
            ones++;
        digit = 2 * ones - 5;
        residue = 3.0 * residue - digit / 2.0;
        sum = 3 * sum + digit;
        thermo <= #10 5'((1 << ones) - 1);
        if (phase == 15)
          expected.push_back(reference_code(sum));
      end
    end
  end

  // NETLIST CHECK
  int code_errors = 0;
  int unknown_outputs = 0;
  int codes = 0;

  function automatic int reference_code(input int s);
    int value;
    value = 512 + int'($floor(256.0 * s / 6561.0));
    return value < 0 ? 0 : (value > 1023 ? 1023 : value);
  endfunction

  always @(negedge clk) begin
    if (rst_n) begin
      if ((^{samp, amp, res, first, samp_held, res_held, parity, code, done}) === 1'bx)
        unknown_outputs++;
      if (done === 1'b1) begin
        codes++;
        if (expected.size() == 0 || code !== 10'(expected.pop_front()))
          code_errors++;
      end
    end
  end

  // RUN
  // The refresh parity flip-flop has no reset, so its input is held low across the first
  // edge to give the record a known start.
  initial begin
    force dut.\parity$_DFF_P_ .D = 1'b0;
    repeat (2) @(posedge clk);
    release dut.\parity$_DFF_P_ .D;

    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (WARMUP_CLOCKS) @(posedge clk);

    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    repeat (16 * CONVERSIONS) @(posedge clk);
    $dumpflush;
    $display("netlist check: %0d code errors, %0d unknown outputs, %0d codes", code_errors, unknown_outputs, codes);
    $finish;
  end

endmodule
