// baogainstage behavioural model

`include "disciplines.vams"
`include "constants.vams"

// smooth max(v, 0) with a knee of width w
`define softplus(v, w) ((w) * ln(1 + limexp((v) / (w))))

module baogainstage(vdd, vss, ref, inp, out, g1, g0, pd);
    inout vdd, vss, ref, inp, out, g1, g0, pd;
    electrical vdd, vss, ref, inp, out, g1, g0, pd;
    electrical n1, vo, vlag;

    // op-amp, fitted from the transistors at one corner
    parameter real a0 = 1000 from (1:inf);
    parameter real gbw = 40e6 from (0:inf);
    parameter real p2 = 100e6 from (0:inf);
    parameter real i5 = 20e-6 from (0:inf);
    parameter real cc = 1e-12 from (0:inf);
    parameter real vos = 0;
    parameter real vlo = 0.05;
    parameter real vhi = 1.6;

    // ladder taps, fb over vo for codes 00 to 11
    parameter real beta1 = 1 from (0:1];
    parameter real beta2 = 0.5 from (0:1];
    parameter real beta4 = 0.25 from (0:1];
    parameter real beta8 = 0.125 from (0:1];

    // lag of the feedback, the tap's resistance into the capacitance at fb
    parameter real pfb = 1e15 from (0:inf);

    // output gate and logic
    parameter real rout = 1 from (0:inf);
    parameter real roff = 1e9 from (0:inf);
    parameter real vlogic = 0.02 from (0:inf);
    parameter real vknee = 0.01 from (0:inf);
    parameter real gclamp = 1e-3 from (0:inf);

    real gm1, r1, vmid, g2, c2, glag;
    real b1, b0, on, beta, vfb, vid, vn1, over, under, vlimit, gout;

    analog function real high;
        input v, vsupply, width;
        real v, vsupply, width;
        begin
            high = 0.5 * (1 + tanh((v - 0.5 * vsupply) / width));
        end
    endfunction

    analog begin
        // first stage: gm1 into Cc, limited to the tail current
        gm1 = `M_TWO_PI * gbw * cc;
        r1 = a0 / gm1;
        vmid = 0.5 * (vlo + vhi);

        // static pins against half the supply
        b1 = high(V(g1, vss), V(vdd, vss), vlogic);
        b0 = high(V(g0, vss), V(vdd, vss), vlogic);
        on = 1 - high(V(pd, vss), V(vdd, vss), vlogic);

        // feedback factor of the selected tap, seen through its lag
        beta = (1 - b1) * (1 - b0) * beta1 + (1 - b1) * b0 * beta2
             + b1 * (1 - b0) * beta4 + b1 * b0 * beta8;
        glag = 1e-3;
        I(vlag, vss) <+ glag * (V(vlag, vss) - V(vo, vss)) + glag / (`M_TWO_PI * pfb) * ddt(V(vlag, vss));
        vfb = V(ref, vss) + beta * (V(vlag, vss) - V(ref, vss));
        vid = V(inp, vss) + vos - vfb;

        // integrator node, clamped at the output limits to avoid windup
        vn1 = V(n1, vss);
        I(n1, vss) <+ -on * i5 * tanh(gm1 * vid / i5);
        I(n1, vss) <+ (vn1 - vmid) / r1 + cc * ddt(vn1);
        over = `softplus(vn1 - vhi, vknee);
        under = `softplus(vlo - vn1, vknee);
        I(n1, vss) <+ gclamp * (over - under);

        // second pole on the limited output
        vlimit = vn1 - over + under;
        g2 = 1e-3;
        c2 = g2 / (`M_TWO_PI * p2);
        I(vo, vss) <+ g2 * (V(vo, vss) - vlimit) + c2 * ddt(V(vo, vss));

        // isolation gate, open in power-down
        gout = on / rout + (1 - on) / roff;
        I(out, vss) <+ gout * (V(out, vss) - V(vo, vss));
    end
endmodule
