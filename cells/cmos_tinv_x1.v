// Three-state inverter, Z = !A while EN is high.
module cmos_tinv_x1 (input A, input EN, output Z);
  assign Z = EN ? ~A : 1'bz;
endmodule
