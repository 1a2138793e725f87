// pga_ctrl decode testbench

`timescale 1ns / 1ps

// The logic command defines DUT_POWER from a netlist's supply ports, and
// the RTL has none.
`ifndef DUT_POWER
`define DUT_POWER
`endif

module pga_ctrl_tb;

    logic       g1, g0, pd;
    logic [3:0] sel, selb;
    logic       pdo, pdob;

    // supplies of a netlist with power pins
    supply1     vpwr;
    supply0     vgnd;

    int checks = 0;
    int failures = 0;

    pga_ctrl dut (
        .g1(g1), .g0(g0), .pd(pd),
        .sel(sel), .selb(selb), .pdo(pdo), .pdob(pdob)
        `DUT_POWER
    );

    // model the outputs as {sel, selb, pdo, pdob}
    function automatic logic [9:0] expected(input logic [2:0] code);
        logic a, b, down;
        logic [3:0] one_hot;
        {a, b, down} = code;
        one_hot[0] = !down && !a && !b;
        one_hot[1] = !down && !a &&  b;
        one_hot[2] = !down &&  a && !b;
        one_hot[3] = !down &&  a &&  b;
        return {one_hot, ~one_hot, down, !down};
    endfunction

    // apply one code after another and compare every output bit
    task automatic check(input logic [2:0] earlier, input logic [2:0] code);
        logic [9:0] got, want;
        {g1, g0, pd} = earlier;
        #1;
        {g1, g0, pd} = code;
        #1;
        got = {sel, selb, pdo, pdob};
        want = expected(code);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL decode g1=%b g0=%b pd=%b after g1=%b g0=%b pd=%b: sel=%b selb=%b pdo=%b pdob=%b, expected sel=%b selb=%b pdo=%b pdob=%b",
                     code[2], code[1], code[0], earlier[2], earlier[1], earlier[0],
                     got[9:6], got[5:2], got[1], got[0],
                     want[9:6], want[5:2], want[1], want[0]);
        end
    endtask

    initial begin
        // step through every code from every earlier code
        // The earlier code catches outputs that hold a previous value.
        $display("pga_ctrl_tb: start decode, each of the 8 codes of g1 g0 pd after each of the 8");
        for (int code = 0; code < 8; code++) begin
            for (int earlier = 0; earlier < 8; earlier++)
                check(earlier[2:0], code[2:0]);
            $display("pga_ctrl_tb: code g1=%b g0=%b pd=%b checked", code[2], code[1], code[0]);
        end
        $display("pga_ctrl_tb: done decode, %0d checks, %0d failures", checks, failures);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
