// Step sequencer and digit accumulator of the radix-3 cyclic ADC.

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] thermo,
  output logic       samp,
  output logic       amp,
  output logic       res,
  output logic       first,      // first period of a step, a decision ended the one before
  output logic       samp_held,  // samp now or in the period just ended
  output logic       res_held,   // res now or in the period just ended
  output logic       parity,     // CMFB refresh, toggles at every edge
  output logic [9:0] code,
  output logic       done
);

  // PHASE COUNTER
  // phase 0 and 1 are the sample step, then amp (even) and res (odd) for steps 1 to 7
  logic [3:0] phase;
  logic [3:0] phase_next;

  assign phase_next = phase + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 4'd0;
      samp  <= 1'b1;
      amp   <= 1'b0;
      res   <= 1'b0;
    end else begin
      phase <= phase_next;
      samp  <= (phase_next[3:1] == 3'd0);
      amp   <= (phase_next[3:1] != 3'd0) && !phase_next[0];
      res   <= (phase_next[3:1] != 3'd0) && phase_next[0];
    end
  end

  // PHASE STATE FOR CLKGEN
  // clkgen holds no state, so the period just ended is registered here with the one that
  // begins. Reset holds a sample period that follows no decision, so first is low in it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first     <= 1'b0;
      samp_held <= 1'b1;
      res_held  <= 1'b0;
    end else begin
      first     <= !phase_next[0];
      samp_held <= samp || (phase_next[3:1] == 3'd0);
      res_held  <= res || ((phase_next[3:1] != 3'd0) && phase_next[0]);
    end
  end

  // REFRESH PARITY
  // The CMFB is refreshed through reset too, so this bit has no reset. Its start value does
  // not matter, and as a 2-state bit it starts at 0 in simulation instead of staying unknown.
  bit toggle;

  always_ff @(posedge clk)
    toggle <= !toggle;

  assign parity = toggle;

  // DIGIT DECODE
  // Thermo is counted, not priority-encoded, so a bubble does not matter.
  logic [2:0] ones;

  assign ones = thermo[0] + thermo[1] + thermo[2] + thermo[3] + thermo[4];

  // The accumulator carries S scaled by 654621 (256 / 6561 in units of 2^-24),
  // so each digit adds a constant term and no multiplier is needed.
  logic signed [34:0] term;

  always_comb begin
    case (ones)
      3'd0:    term = -35'sd3273105;  // c = -5
      3'd1:    term = -35'sd1963863;  // c = -3
      3'd2:    term = -35'sd654621;   // c = -1
      3'd3:    term =  35'sd654621;   // c = +1
      3'd4:    term =  35'sd1963863;  // c = +3
      default: term =  35'sd3273105;  // c = +5
    endcase
  end

  // ACCUMULATOR
  // Thermo is read at the middle edge of each step (phase even before the edge).
  // The read at phase 0 is c8 of the previous conversion and only feeds the code.
  logic signed [34:0] acc;
  logic signed [34:0] acc_next;
  logic               valid;

  assign acc_next = acc + (acc <<< 1) + term;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc   <= 35'sd0;
      valid <= 1'b0;
    end else if (phase == 4'd2) begin
      acc   <= term;
      valid <= 1'b1;
    end else if (!phase[0] && phase != 4'd0) begin
      acc   <= acc_next;
    end
  end

  // CODE SCALING
  // The shift must stay arithmetic, or every negative S would read as full scale.
  logic signed [34:0] scaled;
  logic [9:0]         scaled_low;
  logic [9:0]         code_next;

  assign scaled     = (acc_next >>> 24) + 35'sd512;
  assign scaled_low = scaled[9:0];

  always_comb begin
    if (scaled < 35'sd0)
      code_next = 10'd0;
    else if (scaled > 35'sd1023)
      code_next = 10'd1023;
    else
      code_next = scaled_low;
  end

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 10'd0;
      done <= 1'b0;
    end else begin
      done <= (phase == 4'd0) && valid;
      if (phase == 4'd0 && valid)
        code <= code_next;
    end
  end

endmodule
