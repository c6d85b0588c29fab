// Windmill unit, drive 1. A NOR latch holds the enable E: S sets it, R resets it, and RST on the
// NOR that drives the complement EN sets it too, so RST leaves the unit disarmed (E high) while R
// is low. Q = !(LO | E).
module cmos_wmunit_x1 (input LO, input S, input R, input RST, output Q);
  reg state;
  wire set = S | RST;

  // set and reset falling together from both high is a race, so that state is left unknown
  always @*
    if (set | R)
      state = (set & R) ? 1'bx : set;

  wire E = state & ~R;
  assign Q = ~(LO | E);
endmodule
