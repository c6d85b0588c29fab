// Windmill lead unit, drive 1. A NOR latch holds the enable E: S sets it, R resets it, and RST on
// the NOR that drives E resets it too, so RST leaves the unit armed (E low). Q = !(LO | E).
module cmos_wmlead_x1 (input LO, input S, input R, input RST, output Q);
  reg state;
  wire reset = R | RST;

  // set and reset falling together from both high is a race, so that state is left unknown
  always @*
    if (S | reset)
      state = (S & reset) ? 1'bx : S;

  wire E = state & ~reset;
  assign Q = ~(LO | E);
endmodule
