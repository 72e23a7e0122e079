// Control logic of the capacitance-to-duration converter.
//
// We divide CLK by two into CK2, so a conversion holds two windows of one CLK
// period each, and the active window is the one where CK2 equals POL. At the
// start of every active window the comparator is sampled: a high sample starts
// the pulse, which ends at the first comparator fall, and a low sample toggles
// POL at once (a Mealy output) and resets the integrator for one CLK half
// period. A pulse still high when its window ends resets the integrator too.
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
  logic   armed;
  logic   fell;
  logic   reset_half;

  logic   opening_active;
  logic   active;

  // window that this rising edge opens, seen with the old polarity
  assign opening_active = (~ck2 == pol);
  assign active = (ck2 == pol);
  assign pwm = armed & ~fell;

  // CK2, polarity and sign detection
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ck2        <= 1'b0;
      pol        <= 1'b0;
      state      <= START;
      armed      <= 1'b0;
      reset_half <= 1'b0;
    end else begin
      ck2        <= ~ck2;
      armed      <= 1'b0;
      reset_half <= 1'b0;

      if (state == START) begin
        state      <= TRY;
        reset_half <= 1'b1;
      end else if (opening_active) begin
        if (cmp) begin
          armed <= 1'b1;
          state <= RIGHT;
        end else begin
          pol        <= ~pol;
          reset_half <= 1'b1;
          if (state == TRY) state <= ZERO;
          else state <= TRY;
        end
      end else if (pwm) begin
        // over-range: the pulse outlived its window
        reset_half <= 1'b1;
      end
    end
  end

  // The pulse ends on the comparator's own edge, not on CLK, because its
  // width is the measurement.
  always_ff @(negedge cmp or negedge armed) begin
    if (!armed) fell <= 1'b0;
    else fell <= 1'b1;
  end

  // outputs
  assign chop = clk ^ pol;
  assign cs   = ~rst_n | (state == START) | (reset_half & clk);
  assign y    = active & ~pwm;
  assign db   = ~active;

endmodule
