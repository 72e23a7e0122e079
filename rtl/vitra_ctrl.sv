// Control logic of the capacitance-to-duration converter.
//
// CLK divided by two gives CK2, so a conversion holds a CK2-high and a CK2-low window of one
// CLK period, and POL's active window is the one where CK2 equals POL. At every rising CLK edge
// we read the comparator in POL's sense: a charge on the other side toggles POL at once, and a
// pulse starts at that edge whenever the opening window is the active one of the polarity now
// set. The pulse ends on the comparator's own edge; one still high when its window closes is
// over-range, and the integrator is reset in the first half of the next window.
module vitra_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    output logic chop,
    output logic ck2,
    output logic pol,
    output logic cs,
    output logic y,
    output logic db,
    output logic pwm
);

  typedef enum logic [1:0] {
    START,
    RIGHT,
    TRY,
    ZERO
  } state_t;

  state_t state;
  logic   armed_high;
  logic   armed_low;
  logic   ended_high;
  logic   ended_low;
  logic   late;
  logic   reset_half;

  logic   opening;
  logic   on_side;
  logic   decide;
  logic   start;
  logic   active;

  // decision at the rising edge, for the window that it opens
  assign opening = ~ck2;
  assign on_side = cmp ^ pol;
  assign decide  = (state != START) && ((opening == pol) || !late);
  assign start   = decide && (opening == (on_side ? pol : ~pol));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ck2        <= 1'b0;
      pol        <= 1'b0;
      state      <= START;
      armed_high <= 1'b0;
      armed_low  <= 1'b0;
      reset_half <= 1'b0;
    end else begin
      ck2        <= opening;
      armed_high <= start && opening;
      armed_low  <= start && !opening;
      // a pulse still high here is over-range
      reset_half <= (state == START) || pwm;

      if (state == START) begin
        state <= TRY;
      end else if (decide) begin
        if (on_side) begin
          state <= RIGHT;
        end else begin
          pol <= ~pol;
          if (state == RIGHT) state <= TRY;
          else state <= ZERO;
        end
      end
    end
  end

  // An inactive window's start is decided only if the last pulse ended before the falling
  // edge of its window, because otherwise no edge has arrived since it ended.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) late <= 1'b0;
    else late <= pwm;
  end

  // Pulse ends on the comparator's edge, since the width is the measurement. A CK2-high window
  // is active only at POL = 1, where the charge lies below the threshold, so its pulse ends on
  // the rising edge, and a CK2-low window's on the falling edge.
  always_ff @(posedge cmp or negedge armed_high) begin
    if (!armed_high) ended_high <= 1'b0;
    else ended_high <= 1'b1;
  end

  always_ff @(negedge cmp or negedge armed_low) begin
    if (!armed_low) ended_low <= 1'b0;
    else ended_low <= 1'b1;
  end

  assign pwm = (armed_high && !ended_high) || (armed_low && !ended_low);

  // Steering, as for POL = 0 and then reversed by POL: both currents discharge during the
  // pulse, and otherwise they oppose each other and swap at every CLK edge.
  assign active = (ck2 == pol);
  assign y      = pol ^ (!pwm && (clk == active));
  assign db     = pol ^ (!pwm && (clk != active));
  assign chop   = clk;
  assign cs     = !rst_n || (state == START) || (reset_half && clk);

endmodule
