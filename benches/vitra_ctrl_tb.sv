// Self-checking testbench of vitra_ctrl around a behavioural model of the integrator.
//
// The model integrates the steered DAC currents and the chopped edge charge on 8 pF and
// feeds the comparator back, so the logic closes the same loop as in the converter. We check
// the window and steering rules at every step, and the polarity and pulse width after each dC.
`timescale 1ns / 1ps

module vitra_ctrl_tb;

  localparam real PERIOD_NS = 20000.0;
  localparam real STEP_NS = 10.0;
  localparam real CAP = 8e-12;
  localparam real I_D = 40e-9;
  localparam real DI_B = 48e-9;
  localparam real STEP_PER_FF = 0.1e-3;  // V_d per excitation edge and fF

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

  // excitation edges follow CLK by 100 ns
  always @(clk) begin
    #100;
    if (!cs) vd = vd + STEP_PER_FF * dc_ff * ((clk ~^ chop) ? 1.0 : -1.0);
  end

  // integrator and comparator
  always #(STEP_NS) begin
    if (cs) vd = 0.0;
    else vd = vd + ((y ? I_D : -I_D) + (db ? DI_B : -DI_B)) * STEP_NS * 1e-9 / CAP;
    cmp = (vd > 0.0);
  end

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // START holds CS from the release to the first rising edge
  logic started = 1'b0;
  always @(posedge clk) if (rst_n) started <= 1'b1;

  // rules that hold at every instant after reset, checked between the model's steps
  initial #(STEP_NS / 2) forever #(STEP_NS) begin
    if (rst_n) begin
      if (chop !== (clk ^ pol)) fail("CHOP is not CLK xor POL");
      if (db !== (ck2 != pol)) fail("dI_B is not up exactly outside the active window");
      if (pwm && (ck2 != pol)) fail("pulse outside the active window");
      if (y !== ((ck2 == pol) && !pwm)) fail("I_D steering does not follow the window and pulse");
      if (cs && !clk && started) fail("CS outside the high half of CLK");
    end
    if ((^{chop, ck2, pol, cs, y, db, pwm}) === 1'bx) begin
      if (unknown == 0) $display("first unknown at %0t: %b", $time, {chop, ck2, pol, cs, y, db, pwm});
      unknown = unknown + 1;
    end
  end

  // pulse width and sign of the last whole pulse
  real rise_ns = 0.0;
  real width_ns = 0.0;
  real longest_ns = 0.0;
  logic sign_of_last = 1'b0;
  always @(posedge pwm) rise_ns = $realtime;
  always @(negedge pwm) begin
    width_ns = $realtime - rise_ns;
    if (width_ns > longest_ns) longest_ns = width_ns;
    sign_of_last = ck2;  // a pulse in a CK2-high window is negative
  end

  task automatic settle_and_check(input real dc, input real periods, input real want_ns);
    dc_ff = dc;
    #(periods * PERIOD_NS);
    if ((dc < 0) !== sign_of_last) fail($sformatf("pulse sign wrong after dC = %0.0f fF", dc));
    if (pol !== (dc < 0)) fail($sformatf("POL = %b after dC = %0.0f fF", pol, dc));
    if (width_ns < 0.97 * want_ns || width_ns > 1.03 * want_ns)
      fail($sformatf("width %0.1f ns against %0.1f ns at %0.0f fF", width_ns, want_ns, dc));
  endtask

  initial begin
    // reset asserted from 1 ns; every output must be known from then on
    #1 rst_n = 1'b0;

    // first window after release is CK2 high
    #(0.3 * PERIOD_NS) rst_n = 1'b1;
    @(posedge clk);
    #1;
    if (ck2 !== 1'b1) fail("CK2 is not high in the first window after reset");

    settle_and_check(200.0, 12, 8000.0);
    settle_and_check(-200.0, 12, 8000.0);
    settle_and_check(100.0, 12, 4000.0);
    settle_and_check(-50.0, 12, 2000.0);

    // over-range: a pulse that outlives its window is cut at the window's end
    dc_ff = 600.0;
    longest_ns = 0.0;
    #(8 * PERIOD_NS);
    if (longest_ns < 0.99 * PERIOD_NS) fail($sformatf("no over-range pulse at 600 fF (longest %0.1f ns)", longest_ns));
    settle_and_check(-200.0, 12, 8000.0);

    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
