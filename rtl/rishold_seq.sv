// Reset sequencer of the Rishold channel, timed from the CW-on strobe.
module rishold_seq #(
  parameter int unsigned POWERUP_CYCLES = 256  // 1 to 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cw_on,         // asynchronous, at least two periods high
  input  logic       test,
  input  logic [6:0] reset_cycles,  // reset length in periods, minus one
  output logic       reset,
  output logic       test_out_en
);

  timeunit 1ns;
  timeprecision 1ps;

  logic [1:0] release_sync;
  logic       run_n;         // rst_n, released on the clock
  logic [1:0] strobe_sync;
  logic       strobe_last;
  logic       strobe_rise;
  logic [1:0] test_sync;
  logic [7:0] powerup_count;
  logic       powerup_done;
  logic       waiting;
  logic       counting;
  logic [6:0] remaining;
  logic       reset_next;

  // RESET SYNCHRONISER
  // rst_n asserts at once and is released two clock edges later, so that no flop
  // leaves reset on an edge that its release straddles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = release_sync[1];

  // STROBE SYNCHRONISER
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      strobe_sync <= 2'b00;
      strobe_last <= 1'b0;
    end else begin
      strobe_sync <= {strobe_sync[0], cw_on};
      strobe_last <= strobe_sync[1];
    end
  end

  assign strobe_rise = strobe_sync[1] && !strobe_last;

  // POWER-UP RESET
  // Reset is held for POWERUP_CYCLES periods (256, 16 us) after rst_n whatever
  // the strobe does. From a dead start the summing nodes' common mode charges
  // through the reset path with a time constant near 3 us, and a shorter first
  // reset leaves the input pair starved. Only benches that start the channel at
  // its operating point build a shorter hold.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      powerup_count <= 8'd0;
      powerup_done  <= 1'b0;
    end else if (!powerup_done) begin
      powerup_count <= powerup_count + 8'd1;
      powerup_done  <= powerup_count == 8'(POWERUP_CYCLES - 1);
    end
  end

  // RESET COUNT
  // After rst_n the channel also stays in unity feedback until the first
  // strobe has been counted out (waiting).
  // waiting yields to the count, so the first count after power-up ends on time
  assign reset_next = !powerup_done || (waiting && !counting) || strobe_rise ||
                      (counting && remaining != 7'd0);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      waiting   <= 1'b1;
      counting  <= 1'b0;
      remaining <= 7'd0;
      reset     <= 1'b1;
    end else begin
      if (strobe_rise) begin
        counting  <= 1'b1;
        remaining <= reset_cycles;
      end else if (counting) begin
        if (remaining == 7'd0) begin
          counting <= 1'b0;
          waiting  <= 1'b0;
        end else
          remaining <= remaining - 7'd1;
      end
      reset <= reset_next;
    end
  end

  // TEST SYNCHRONISER
  // test is asynchronous, and a flop that caught its edge metastable would
  // glitch cboost and the test pads onto a released channel.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      test_sync <= 2'b00;
    else
      test_sync <= {test_sync[0], test};
  end

  // TEST OUTPUT ENABLE
  // Clear the enable on the edge that asserts reset and set it one period
  // after release, so that every reset runs without the test pads.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      test_out_en <= 1'b0;
    else
      test_out_en <= test_sync[1] && !reset && !reset_next;
  end

endmodule
