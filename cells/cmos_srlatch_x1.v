// Set-reset latch of two cross-coupled NOR gates, drive 1.
module cmos_srlatch_x1 (input S, input R, output Q, output QN);
  reg state;

  // S and R falling together from both high is a race, so that state is left unknown
  always @*
    if (S | R)
      state = (S & R) ? 1'bx : S;

  assign Q = state & ~R;
  assign QN = ~state & ~S;
endmodule
