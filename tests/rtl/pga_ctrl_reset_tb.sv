// pga_ctrl power-down testbench

`timescale 1ns / 1ps

// The logic command defines DUT_POWER from a netlist's supply ports, and
// the RTL has none.
`ifndef DUT_POWER
`define DUT_POWER
`endif

module pga_ctrl_reset_tb;

    logic       g1, g0, pd;
    logic [3:0] sel, selb;
    logic       pdo, pdob;

    // supplies of a netlist with power pins
    supply1     vpwr;
    supply0     vgnd;

    int checks = 0;
    int failures = 0;

    // power-down outputs as {sel, selb, pdo, pdob}
    localparam logic [9:0] ASLEEP = {4'b0000, 4'b1111, 1'b1, 1'b0};

    pga_ctrl dut (
        .g1(g1), .g0(g0), .pd(pd),
        .sel(sel), .selb(selb), .pdo(pdo), .pdob(pdob)
        `DUT_POWER
    );

    // flag an x or z in any bit
    // Reduce the vector with ^ rather than call $isunknown, because Icarus 13
    // takes $isunknown of a concatenation as true inside an if.
    function automatic bit unknown(input logic [9:0] value);
        return (^value) === 1'bx;
    endfunction

    // prove the flag on one known and two unknown vectors
    task automatic check_flag(input logic [9:0] value, input bit want);
        checks++;
        if (unknown(value) !== want) begin
            failures++;
            $display("FAIL flag %b: unknown() gave %b, expected %b", value, unknown(value), want);
        end
    endtask

    // hold pd high from an all-x start and require known power-down outputs
    task automatic check_asleep(input logic a, input logic b);
        logic [9:0] got;
        {g1, g0, pd} = 3'bxxx;
        #1;
        {g1, g0, pd} = {a, b, 1'b1};
        #1;
        got = {sel, selb, pdo, pdob};
        checks++;
        if (unknown(got)) begin
            failures++;
            $display("FAIL reset g1=%b g0=%b pd=1: unknown output sel=%b selb=%b pdo=%b pdob=%b",
                     a, b, sel, selb, pdo, pdob);
        end else if (got !== ASLEEP) begin
            failures++;
            $display("FAIL reset g1=%b g0=%b pd=1: sel=%b selb=%b pdo=%b pdob=%b, expected sel=0000 selb=1111 pdo=1 pdob=0",
                     a, b, sel, selb, pdo, pdob);
        end
    endtask

    initial begin
        logic [3:0] levels;
        int flag_checks, flag_failures;

        // test the flag both ways before it judges the design
        $display("pga_ctrl_reset_tb: start flag, one known and two unknown vectors");
        check_flag(ASLEEP, 1'b0);
        check_flag(10'b0000_1111_x_0, 1'b1);
        check_flag(10'b00z0_1111_1_0, 1'b1);
        $display("pga_ctrl_reset_tb: done flag, %0d checks, %0d failures", checks, failures);
        flag_checks = checks;
        flag_failures = failures;

        // sweep g1 and g0 over 0, 1, x and z while pd is high
        // The known codes are the cases whose outputs must be known in any design.
        levels = 4'bzx10;
        $display("pga_ctrl_reset_tb: start reset, pd high with g1 and g0 each 0, 1, x or z");
        for (int a = 0; a < 4; a++)
            for (int b = 0; b < 4; b++)
                check_asleep(levels[a], levels[b]);
        $display("pga_ctrl_reset_tb: done reset, %0d checks, %0d failures", checks - flag_checks, failures - flag_failures);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
