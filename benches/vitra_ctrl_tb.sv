// Self-checking testbench of vitra_ctrl around a behavioural model of the integrator.
//
// The model integrates the steered DAC currents and the chopped edge charge on 8 pF and feeds
// a comparator with a delay back, so the logic closes the same loop as in the converter. A
// reference of the decision rule runs beside the logic at every rising CLK edge, the steering
// table is checked at every step, and the cases that the rule has to handle are counted.
`timescale 1ns / 1ps

module vitra_ctrl_tb;

  localparam real PERIOD_NS = 20000.0;
  localparam real STEP_NS = 10.0;
  localparam real CAP = 8e-12;
  localparam real I_D = 40e-9;
  localparam real DI_B = 36e-9;  // arrays drawn 10% weaker
  localparam real STEP_PER_FF = 0.1e-3;  // V_d per excitation edge and fF
  localparam real CMP_DELAY_NS = 60.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'b0;
  logic chop, ck2, pol, cs, y, db, pwm;

  real vd = 0.0;
  real dc_ff = 200.0;
  integer failures = 0;
  integer unknown = 0;

  vitra_ctrl dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // Excitation follows each CLK edge by 100 ns. SA1 passes a rising E edge straight while CHOP
  // is high and a falling one crossed while it is low.
  always @(clk) begin
    #100;
    if (!cs) vd = vd + STEP_PER_FF * dc_ff * ((clk ~^ chop) ? 1.0 : -1.0);
  end

  // integrator and comparator
  always #(STEP_NS) begin
    if (cs) vd = 0.0;
    else vd = vd + ((y ? I_D : -I_D) + (db ? DI_B : -DI_B)) * STEP_NS * 1e-9 / CAP;
    cmp <= #(CMP_DELAY_NS) (vd > 0.0);
  end

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 20) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // steering table for POL = 0, 1 meaning up (current into outp)
  function automatic logic [1:0] steering(input logic active, input logic first_half, input logic pulse);
    if (pulse) return 2'b00;
    if (!active) return first_half ? 2'b01 : 2'b10;
    return first_half ? 2'b10 : 2'b01;
  endfunction

  // counts of the cases that the decision rule must meet
  integer decisions_high = 0;
  integer toggles_active = 0;
  integer toggles_inactive = 0;
  integer starts_at_toggle = 0;
  integer skipped_after_late = 0;
  integer over_ranges = 0;
  integer swaps = 0;

  // reference of the decision rule, one rising edge at a time
  logic first_edge = 1'b1;
  logic late_ref = 1'b0;
  logic over_before = 1'b0;
  always @(negedge clk) late_ref <= pwm;

  always @(posedge clk) begin : reference
    logic opening, old_pol, side, decided, want_pol, want_start, over;
    if (!rst_n) begin
      first_edge = 1'b1;
    end else if (first_edge) begin
      first_edge = 1'b0;
      #1;
      if (pol !== 1'b0 || pwm !== 1'b0) fail("START did not choose POL = 0 without a pulse");
      if (cs !== 1'b1) fail("no integrator reset in the first half after START");
    end else begin
      opening = !ck2;
      old_pol = pol;
      side = cmp ^ pol;
      over = pwm;
      decided = (opening == old_pol) || !late_ref;
      want_pol = (decided && !side) ? !old_pol : old_pol;
      want_start = decided && (opening == want_pol);
      #1;
      if (pol !== want_pol) fail($sformatf("POL %b, the rule gives %b", pol, want_pol));
      if (pwm !== want_start) fail($sformatf("pulse %b at the window start, the rule gives %b", pwm, want_start));
      if (cs !== over) fail($sformatf("CS %b in the first half after a window whose pulse was %b at its end", cs, over));
      if (decided && old_pol) decisions_high = decisions_high + 1;
      if (decided && !side && opening == old_pol) toggles_active = toggles_active + 1;
      if (decided && !side && opening != old_pol) toggles_inactive = toggles_inactive + 1;
      if (decided && !side && want_start) starts_at_toggle = starts_at_toggle + 1;
      if (!decided) skipped_after_late = skipped_after_late + 1;
      if (over) over_ranges = over_ranges + 1;
    end
  end

  // rules that hold at every instant after reset, checked between the model's steps
  logic [1:0] want;
  logic y_before = 1'b0;
  initial #(STEP_NS / 2) forever #(STEP_NS) begin
    if (rst_n && !first_edge) begin
      want = steering(ck2 == pol, clk, pwm) ^ {pol, pol};
      if (chop !== clk) fail("CHOP is not CLK");
      if ({y, db} !== want) fail($sformatf("steering y=%b db=%b, the table gives %b at POL %b", y, db, want, pol));
      if (pwm && (ck2 != pol)) fail("pulse outside the active window");
      if (cs && !clk) fail("CS outside the high half of CLK");
    end
    if ((^{chop, ck2, pol, cs, y, db, pwm}) === 1'bx) begin
      if (unknown == 0) $display("first unknown at %0t: %b", $time, {chop, ck2, pol, cs, y, db, pwm});
      unknown = unknown + 1;
    end
  end

  // steering swaps at every CLK edge outside a pulse
  always @(clk) begin
    y_before = y;
    #1;
    if (rst_n && !first_edge && !pwm && !cs && y !== y_before && db === ~y) swaps = swaps + 1;
  end

  // Each pulse ends with the comparator on the threshold's other side: low after a pulse of a
  // CK2-low window, high after one of a CK2-high window.
  real rise_ns = 0.0;
  real width_ns = 0.0;
  real longest_ns = 0.0;
  logic sign_of_last = 1'b0;
  real first_right_ns = -1.0;
  always @(posedge pwm) rise_ns = $realtime;
  always @(negedge pwm) begin
    width_ns = $realtime - rise_ns;
    if (width_ns > longest_ns) longest_ns = width_ns;
    sign_of_last = ck2;  // a pulse in a CK2-high window is negative
    if (rst_n && width_ns < PERIOD_NS - 100.0 && cmp !== ck2)
      fail($sformatf("pulse ended with the comparator at %b in a CK2 %b window", cmp, ck2));
  end

  task automatic settle_and_check(input real dc, input real periods, input real want_ns);
    dc_ff = dc;
    #(periods * PERIOD_NS);
    if ((dc < 0) !== sign_of_last) fail($sformatf("pulse sign wrong after dC = %0.0f fF", dc));
    if (pol !== (dc < 0)) fail($sformatf("POL = %b after dC = %0.0f fF", pol, dc));
    if (width_ns < 0.97 * want_ns || width_ns > 1.03 * want_ns)
      fail($sformatf("width %0.1f ns against %0.1f ns at %0.0f fF", width_ns, want_ns, dc));
  endtask

  // CLK periods from a change of dC to the first pulse of the new sign
  task automatic latency(input real from_ff, input real to_ff, input real phase_ns);
    real changed;
    real first = -1.0;
    dc_ff = from_ff;
    #(10 * PERIOD_NS);
    @(posedge clk);
    #(phase_ns);
    dc_ff = to_ff;
    changed = $realtime;
    fork
      begin : wait_for_sign
        forever begin
          @(negedge pwm);
          // the window's CK2 gives the sign, as on the pin
          if ((to_ff < 0) === ck2) begin
            first = rise_ns;
            disable wait_for_sign;
          end
        end
      end
      #(6 * PERIOD_NS);
    join_any
    disable fork;
    if (first < 0.0 || (first - changed) / PERIOD_NS > 2.5)
      fail($sformatf("%0.0f to %0.0f fF at %0.0f ns: first pulse of the new sign after %0.2f periods",
                     from_ff, to_ff, phase_ns, first < 0.0 ? 6.0 : (first - changed) / PERIOD_NS));
  endtask

  initial begin
    // reset asserted from 1 ns; every output must be known from then on
    #1 rst_n = 1'b0;
    #1;
    if (cs !== 1'b1 || pwm !== 1'b0) fail("reset does not hold CS with no pulse");

    // first window after release is CK2 high
    #(0.3 * PERIOD_NS) rst_n = 1'b1;
    @(posedge clk);
    #1;
    if (ck2 !== 1'b1) fail("CK2 is not high in the first window after reset");

    settle_and_check(200.0, 12, 8000.0);
    settle_and_check(-200.0, 12, 8000.0);
    settle_and_check(100.0, 12, 4000.0);
    settle_and_check(-50.0, 12, 2000.0);
    settle_and_check(10.0, 12, 400.0);

    // sign changes at the four edge phases
    for (int phase = 0; phase < 4; phase++) begin
      latency(200.0, -10.0, 300.0 + phase * PERIOD_NS / 2);
      latency(-200.0, 10.0, 300.0 + phase * PERIOD_NS / 2);
      latency(10.0, -10.0, 300.0 + phase * PERIOD_NS / 2);
      latency(-10.0, 10.0, 300.0 + phase * PERIOD_NS / 2);
    end

    // Over-range: a pulse that outlives its window is cut at the window's end, the next
    // inactive start is not decided, and the integrator is reset.
    dc_ff = 600.0;
    longest_ns = 0.0;
    #(8 * PERIOD_NS);
    if (longest_ns < 0.99 * PERIOD_NS) fail($sformatf("no over-range pulse at 600 fF (longest %0.1f ns)", longest_ns));
    settle_and_check(-200.0, 12, 8000.0);

    // reset in the middle of a run
    @(negedge clk);
    #3000 rst_n = 1'b0;
    #1;
    if (cs !== 1'b1 || pwm !== 1'b0 || pol !== 1'b0 || ck2 !== 1'b0) fail("reset in a run leaves a state");
    #(2 * PERIOD_NS) @(negedge clk);
    #2000 rst_n = 1'b1;
    @(posedge clk);
    #1;
    if (ck2 !== 1'b1) fail("CK2 is not high in the first window after the second reset");
    settle_and_check(-100.0, 12, 4000.0);

    // every case of the rule must have been met
    if (decisions_high == 0) fail("no decision at POL = 1");
    if (toggles_active == 0) fail("no toggle at an active window start");
    if (toggles_inactive == 0) fail("no toggle at an inactive window start");
    if (starts_at_toggle == 0) fail("no pulse started at a toggling edge");
    if (skipped_after_late == 0) fail("no inactive window start left undecided after a late pulse");
    if (over_ranges == 0) fail("no over-range");
    if (swaps < 100) fail($sformatf("steering swapped at only %0d CLK edges", swaps));
    $display("cases: %0d decisions at POL 1, %0d toggles at active and %0d at inactive starts, %0d pulses at a toggle, %0d undecided, %0d over-range, %0d swaps",
             decisions_high, toggles_active, toggles_inactive, starts_at_toggle, skipped_after_late, over_ranges, swaps);

    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
