// Two-input NOR, drive 4.
module cmos_nor2_x4 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
