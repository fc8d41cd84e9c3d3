// Behavioural ring, regulator and level shifter as nap_ctrl sees them through clk_ls.
`timescale 1ns / 1ps

module ring_model (
  input  logic reg_en,
  output logic clk_ls
);

  // SETTINGS, changed by the testbench between cases
  real start_ns    = 150.0;  // reg_en rising to the first edge
  real first_ns    = 12.0;   // first period while the rail ramps
  real final_ns    = 5.0;    // settled period
  real ramp_cycles = 40.0;   // time constant of the period, in cycles
  real duty        = 0.48;
  real stop_ns     = 20.0;   // reg_en falling to the level shifter's clear
  int  runts       = 0;      // cycles at the start that carry a short extra pulse

  int  cycles;
  bit  running;
  real stop_at = 1.0e30;

  always @(reg_en)
    stop_at = (reg_en === 1'b1) ? 1.0e30 : $realtime + stop_ns;

  initial begin
    real period;
    clk_ls = 1'b0;
    forever begin
      clk_ls = 1'b0;
      running = 1'b0;
      wait (reg_en === 1'b1);

      // rail ramp, cut short when reg_en falls first
      fork : ramp
        begin #(start_ns); disable ramp; end
        begin wait (reg_en !== 1'b1); disable ramp; end
      join

      if (reg_en === 1'b1) begin
        running = 1'b1;
        cycles = 0;
      end
      while (running) begin
        period = final_ns + (first_ns - final_ns) * $exp(-cycles / ramp_cycles);

        if (cycles < runts) begin
          clk_ls = 1'b1;
          hold(0.1);
          clk_ls = 1'b0;
          hold(0.6);
        end

        clk_ls = 1'b1;
        hold(period * duty);
        clk_ls = 1'b0;
        hold(period * (1.0 - duty));
        cycles++;
      end
    end
  end

  // One phase, cut where the level shifter's clear takes clk_ls low.
  // Times compare half a step early, because a wait shorter than the 1 ps step never ends.
  task hold(input real phase_ns);
    real end_at, wake_at;
    end_at = $realtime + phase_ns;
    while (running && $realtime < end_at - 0.0005) begin
      if ($realtime >= stop_at - 0.0005) begin
        running = 1'b0;
        clk_ls = 1'b0;
      end else begin
        wake_at = (stop_at < end_at) ? stop_at : end_at;
        fork : phase
          begin #(wake_at - $realtime); disable phase; end
          begin @(reg_en); disable phase; end
        join
      end
    end
  endtask

endmodule
