// pga_ctrl gain decoder and power-down drivers

module pga_ctrl (
    input  logic       g1,
    input  logic       g0,
    input  logic       pd,
    output logic [3:0] sel,
    output logic [3:0] selb,
    output logic       pdo,
    output logic       pdob
);

    logic pd_n;

    // decode the gain code, every select low while pd is high
    always_comb begin
        sel = 4'b0000;
        if (!pd) sel[{g1, g0}] = 1'b1;
    end

    assign selb = ~sel;

    // drive the core clamps and the isolation gate
    // Both are kit cells sized for the core's gate load and kept through the
    // flow, because the port buffers it would insert see no load at all.
    sky130_fd_sc_hd__inv_4 u_pdob (.A(pd),   .Y(pd_n));
    sky130_fd_sc_hd__inv_8 u_pdo  (.A(pd_n), .Y(pdo));
    assign pdob = pd_n;

endmodule
