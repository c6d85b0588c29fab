// Test block that places every row cell of the library twice between kit flip-flops.
module shwind_block (
  input         clk,
  input         rst_n,
  input  [19:0] din,
  output [8:0]  dout
);

  wire [2:0] enable, enable_n;
  wire [1:0] a, b, s, latch_set, latch_reset, lead_low, wind_set, wind_reset;
  wire       wind_rst;
  wire [2:0] bus;
  wire [1:0] nor_small, nor_large, mux_out, latch_q, latch_qn, lead_q, unit_q;

  // LAUNCH FLOPS
  sg13g2_dfrbp_1 a_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din[0]), .Q(a[0]), .Q_N());
  sg13g2_dfrbp_1 b_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din[1]), .Q(b[0]), .Q_N());
  sg13g2_dfrbp_1 s_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din[2]), .Q(s[0]), .Q_N());
  sg13g2_dfrbp_1 enable_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din[3]), .Q(enable[0]), .Q_N(enable_n[0]));
  sg13g2_dfrbp_1 latch_set_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din[4]), .Q(latch_set[0]), .Q_N());
  sg13g2_dfrbp_1 latch_reset_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din[5]), .Q(latch_reset[0]), .Q_N());
  sg13g2_dfrbp_1 lead_low_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din[6]), .Q(lead_low[0]), .Q_N());
  sg13g2_dfrbp_1 wind_set_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din[7]), .Q(wind_set[0]), .Q_N());
  sg13g2_dfrbp_1 wind_reset_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din[8]), .Q(wind_reset[0]), .Q_N());
  sg13g2_dfrbp_1 a_reg1 (.CLK(clk), .RESET_B(rst_n), .D(din[9]), .Q(a[1]), .Q_N());
  sg13g2_dfrbp_1 b_reg1 (.CLK(clk), .RESET_B(rst_n), .D(din[10]), .Q(b[1]), .Q_N());
  sg13g2_dfrbp_1 s_reg1 (.CLK(clk), .RESET_B(rst_n), .D(din[11]), .Q(s[1]), .Q_N());
  sg13g2_dfrbp_1 enable_reg1 (.CLK(clk), .RESET_B(rst_n), .D(din[12]), .Q(enable[1]), .Q_N(enable_n[1]));
  sg13g2_dfrbp_1 latch_set_reg1 (.CLK(clk), .RESET_B(rst_n), .D(din[13]), .Q(latch_set[1]), .Q_N());
  sg13g2_dfrbp_1 latch_reset_reg1 (.CLK(clk), .RESET_B(rst_n), .D(din[14]), .Q(latch_reset[1]), .Q_N());
  sg13g2_dfrbp_1 lead_low_reg1 (.CLK(clk), .RESET_B(rst_n), .D(din[15]), .Q(lead_low[1]), .Q_N());
  sg13g2_dfrbp_1 wind_set_reg1 (.CLK(clk), .RESET_B(rst_n), .D(din[16]), .Q(wind_set[1]), .Q_N());
  sg13g2_dfrbp_1 wind_reset_reg1 (.CLK(clk), .RESET_B(rst_n), .D(din[17]), .Q(wind_reset[1]), .Q_N());
  sg13g2_dfrbp_1 wind_rst_reg (.CLK(clk), .RESET_B(rst_n), .D(din[18]), .Q(wind_rst), .Q_N());
  sg13g2_dfrbp_1 enable_reg2 (.CLK(clk), .RESET_B(rst_n), .D(din[19]), .Q(enable[2]), .Q_N(enable_n[2]));

  // SLICES
  cmos_srlatch_x1 latch0 (.S(latch_set[0]), .R(latch_reset[0]), .Q(latch_q[0]), .QN(latch_qn[0]));
  cmos_wmlead_x1 lead0 (.LO(lead_low[0]), .S(wind_set[0]), .R(wind_reset[0]), .RST(wind_rst), .Q(lead_q[0]));
  cmos_wmunit_x1 unit0 (.LO(lead_q[0]), .S(wind_reset[0]), .R(wind_set[0]), .RST(wind_rst), .Q(unit_q[0]));
  cmos_nor2_x1 nor_small0 (.A(a[0]), .B(b[0]), .Y(nor_small[0]));
  cmos_nor2_x4 nor_large0 (.A(nor_small[0]), .B(latch_q[0]), .Y(nor_large[0]));
  cmos_mux2_x2 mux0 (.A0(nor_large[0]), .A1(unit_q[0]), .S(s[0]), .X(mux_out[0]));

  cmos_srlatch_x1 latch1 (.S(latch_set[1]), .R(latch_reset[1]), .Q(latch_q[1]), .QN(latch_qn[1]));
  cmos_wmlead_x1 lead1 (.LO(lead_low[1]), .S(wind_set[1]), .R(wind_reset[1]), .RST(wind_rst), .Q(lead_q[1]));
  cmos_wmunit_x1 unit1 (.LO(lead_q[1]), .S(wind_reset[1]), .R(wind_set[1]), .RST(wind_rst), .Q(unit_q[1]));
  cmos_nor2_x1 nor_small1 (.A(a[1]), .B(b[1]), .Y(nor_small[1]));
  cmos_nor2_x4 nor_large1 (.A(nor_small[1]), .B(latch_q[1]), .Y(nor_large[1]));
  cmos_mux2_x2 mux1 (.A0(nor_large[1]), .A1(unit_q[1]), .S(s[1]), .X(mux_out[1]));

  // TRI-STATE BUSES
  // Each bus is driven from Q and Q_N of one flop, so one driver is on at a time.
  cmos_tinv_x1 bus_main0 (.A(mux_out[0]), .EN(enable[0]), .Z(bus[0]));
  cmos_tinv_x2 bus_other0 (.A(latch_qn[0]), .EN(enable_n[0]), .Z(bus[0]));
  cmos_tinv_x2 bus_main1 (.A(mux_out[1]), .EN(enable[1]), .Z(bus[1]));
  cmos_tinv_x1 bus_other1 (.A(latch_qn[1]), .EN(enable_n[1]), .Z(bus[1]));
  cmos_tbuf_x4 bus_main2 (.A(nor_large[0]), .EN(enable[2]), .Z(bus[2]));
  cmos_tbuf_x4 bus_other2 (.A(nor_large[1]), .EN(enable_n[2]), .Z(bus[2]));

  // CAPTURE FLOPS
  sg13g2_dfrbp_1 out_reg0 (.CLK(clk), .RESET_B(rst_n), .D(bus[0]), .Q(dout[0]), .Q_N());
  sg13g2_dfrbp_1 out_reg1 (.CLK(clk), .RESET_B(rst_n), .D(bus[1]), .Q(dout[1]), .Q_N());
  sg13g2_dfrbp_1 out_reg2 (.CLK(clk), .RESET_B(rst_n), .D(latch_qn[0]), .Q(dout[2]), .Q_N());
  sg13g2_dfrbp_1 out_reg3 (.CLK(clk), .RESET_B(rst_n), .D(latch_qn[1]), .Q(dout[3]), .Q_N());
  sg13g2_dfrbp_1 out_reg4 (.CLK(clk), .RESET_B(rst_n), .D(lead_q[0]), .Q(dout[4]), .Q_N());
  sg13g2_dfrbp_1 out_reg5 (.CLK(clk), .RESET_B(rst_n), .D(lead_q[1]), .Q(dout[5]), .Q_N());
  sg13g2_dfrbp_1 out_reg6 (.CLK(clk), .RESET_B(rst_n), .D(unit_q[0]), .Q(dout[6]), .Q_N());
  sg13g2_dfrbp_1 out_reg7 (.CLK(clk), .RESET_B(rst_n), .D(unit_q[1]), .Q(dout[7]), .Q_N());
  sg13g2_dfrbp_1 out_reg8 (.CLK(clk), .RESET_B(rst_n), .D(bus[2]), .Q(dout[8]), .Q_N());

endmodule
