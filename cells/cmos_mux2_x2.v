// Two-input multiplexer, X = S ? A1 : A0, drive 2.
module cmos_mux2_x2 (input A0, input A1, input S, output X);
  assign X = S ? A1 : A0;
endmodule
