// Two-input NOR, drive 1.
module cmos_nor2_x1 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
