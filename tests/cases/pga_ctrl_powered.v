// pga_ctrl gates with power pins

module pga_ctrl (VGND, VPWR, g0, g1, pd, pdo, pdob, sel, selb);
  inout VGND;
  inout VPWR;
  input g0;
  input g1;
  input pd;
  output pdo;
  output pdob;
  output [3:0] sel;
  output [3:0] selb;

  sky130_fd_sc_hd__nor3_1 _0_ (.A(g0), .B(pd), .C(g1), .Y(sel[0]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__or3_1 _1_ (.A(g0), .B(pd), .C(g1), .X(selb[0]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__nor3b_1 _2_ (.A(pd), .B(g1), .C_N(g0), .Y(sel[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__or3b_1 _3_ (.A(pd), .B(g1), .C_N(g0), .X(selb[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__nor3b_1 _4_ (.A(g0), .B(pd), .C_N(g1), .Y(sel[2]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__or3b_1 _5_ (.A(g0), .B(pd), .C_N(g1), .X(selb[2]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__and3b_1 _6_ (.A_N(pd), .B(g1), .C(g0), .X(sel[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__nand3b_1 _7_ (.A_N(pd), .B(g1), .C(g0), .Y(selb[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__inv_8 u_pdo (.A(pdob), .Y(pdo), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__inv_4 u_pdob (.A(pd), .Y(pdob), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));

  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VGND), .VPWR(VPWR));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VGND), .VPWR(VPWR));
  sky130_fd_sc_hd__decap_3 PHY_0 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__decap_3 PHY_1 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_ef_sc_hd__decap_12 FILLER_0_0 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__fill_2 FILLER_0_12 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__fill_1 FILLER_1_4 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
endmodule
