// ----------------------------------------------------------------------------
// sar_logic.sv : SAR conversion control
// ----------------------------------------------------------------------------

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       smp,
  output logic       hold,
  output logic       topr_n,
  output logic       en,
  output logic       clkc,
  output logic [8:0] dp,
  output logic [8:0] dn,
  output logic [9:0] code,
  output logic       valid
);

  // count is the clock cycle of the conversion, with cycle 16 as 0
  logic [3:0] count;
  logic [3:0] next;
  logic       track;
  logic       fire;
  logic       sampled;

  assign next = count + 4'd1;

  // ---- Sequence on the rising edge -------------------------------------------
  // Reset holds the tracking state of the array (TGs closed, top plates and
  // sub-array at vref). Were the sub-array low in reset, its first rise at r1
  // would lift yp 0.8 V above the supply through the weak yp reset switch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 4'd0;
      track <= 1'b1;
      en    <= 1'b0;
      fire  <= 1'b0;
      valid <= 1'b0;
    end else begin
      count <= next;
      track <= (next >= 4'd1) && (next <= 4'd3);
      en    <= (next >= 4'd4);
      fire  <= (next >= 4'd4) && (next <= 4'd13);
      valid <= (next == 4'd14);
    end
  end

  // ---- Branch drives ---------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dp <= 9'b000_000_111;
      dn <= 9'b000_000_111;
    end else if (next == 4'd1) begin
      dp <= 9'b000_000_111;
      dn <= 9'b000_000_111;
    end else if (next == 4'd4) begin
      dp <= 9'd0;
      dn <= 9'd0;
    end else if ((next >= 4'd5) && (next <= 4'd13)) begin
      if (cmp)
        dp[4'd13 - next] <= 1'b1;
      else
        dn[4'd13 - next] <= 1'b1;
    end
  end

  // ---- Result ----------------------------------------------------------------
  // dp[j] holds the decision taken at r(13 - j), which is code[j + 1].
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= 10'd0;
    else if (next == 4'd14)
      code <= {dp, cmp};
  end

  // ---- Sampling instant ------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      sampled <= 1'b0;
    else
      sampled <= (count == 4'd3);
  end

  // ---- Gated outputs ---------------------------------------------------------
  // fire changes only while clk is high, and sampled and track are clocked on
  // opposite edges, so neither gate can glitch. The fire to clkc path must
  // settle within the high phase and must not change before the rising edge
  // has closed the gate. The flow's report times both as a data check across
  // the gate, because OpenSTA infers no gating check on a gate that drives
  // only a port.
  assign clkc   = fire & ~clk;
  assign topr_n = sampled | ~track;
  assign smp    = track;
  assign hold   = track;

endmodule
