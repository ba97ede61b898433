// ----------------------------------------------------------------------------
// tb_sar_array.sv : behavioural capacitor array and comparator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sar_array #(
  parameter real VREF             = 1.0,
  parameter real LSB              = 2.0 / 1024.0,
  parameter real DECISION_NS      = 20.0,
  parameter bit  UNKNOWN_IN_RESET = 1'b0
) (
  input  logic       rst_n,
  input  logic       topr_n,
  input  logic       clkc,
  input  logic [8:0] dp,
  input  logic [8:0] dn,
  output logic       cmp
);

  // inputs, set by the testbench
  real vinp = 0.5;
  real vinn = 0.5;

  // sampled inputs and the latest decision
  real held_p = 0.5;
  real held_n = 0.5;
  logic decision;
  integer decisions = 0;

  // ---- Sampling instant -------------------------------------------------------
  always @(posedge topr_n) begin
    held_p = vinp;
    held_n = vinn;
  end

  // ---- Top plates -------------------------------------------------------------
  function automatic real raised(input logic [8:0] drive);
    real sum;
    sum = 0.0;
    for (int branch = 0; branch < 9; branch++)
      if (drive[branch] === 1'b1)
        sum = sum + LSB * (2.0 ** branch);
    return sum;
  endfunction

  function automatic real tp();
    return VREF - held_p + raised(dp);
  endfunction

  function automatic real tn();
    return VREF - held_n + raised(dn);
  endfunction

  // ---- Comparator and NOR latch -------------------------------------------------
  // An unknown latch state is what a bench without a cleared latch would see,
  // so the reset test starts from it.
  initial cmp = UNKNOWN_IN_RESET ? 1'bx : 1'b0;

  always @(negedge rst_n)
    cmp = UNKNOWN_IN_RESET ? 1'bx : 1'b0;

  always @(posedge clkc) begin
    decision = tp() < tn();
    decisions = decisions + 1;
    cmp <= #(DECISION_NS) decision;
  end

endmodule
