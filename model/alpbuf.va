// -----------------------------------------------------------------------------
// alpbuf.va : behavioural model of the alpbuf buffer at one common mode
// -----------------------------------------------------------------------------

`include "disciplines.vams"

module alpbuf_model(inp, inn, out, vdd, vss, gp);
    inout inp, inn, out, vdd, vss, gp;
    electrical inp, inn, out, vdd, vss, gp;
    electrical gn, sn, sp, ft, fb, ct, cb, q1, q2, l11, l12, l21, l22;

    // input pairs
    parameter real vos  = 0;
    parameter real gmt  = 0;        // pair current into the top folding node, A/V
    parameter real gmb  = 0;        // pair current into the bottom folding node, A/V
    parameter real itop = 1e-6 from (0:inf);    // slew limit of the top path
    parameter real ibot = 1e-6 from (0:inf);    // slew limit of the bottom path
    parameter real ifold = 1e-6 from (0:inf);   // swing of each folding node's current
    // input pairs' delay (1 + da1 x + da2 x^2)/(1 + db1 x + db2 x^2), x = s t0
    parameter real t0   = 1e-9  from (0:inf);
    parameter real da1  = 0;
    parameter real da2  = 0;
    parameter real db1  = 1     from (0:inf);
    parameter real db2  = 1e-3  from (0:inf);
    parameter real cin  = 0     from [0:inf);   // each input to ground
    parameter real cid  = 0     from [0:inf);   // between the inputs

    // split nodes
    parameter real gsn  = 1e-9 from (0:inf);
    parameter real csn  = 0     from [0:inf);
    parameter real ksn  = 0;        // share reaching the folding node
    parameter real bsn  = 0;        // split-node swing per volt of input
    parameter real ccsn = 0     from [0:inf);
    parameter real kcn  = 0;        // capacitive share reaching the folding node
    parameter real gsp  = 1e-9 from (0:inf);
    parameter real csp  = 0     from [0:inf);
    parameter real ksp  = 0;
    parameter real bsp  = 0;
    parameter real ccsp = 0     from [0:inf);
    parameter real kcp  = 0;

    // folding nodes and cascodes, two cascodes sharing each gate
    parameter real got  = 0     from [0:inf);
    parameter real gct  = 1e-3  from (0:inf);
    parameter real taut = 1e-9  from (0:inf);
    parameter real kt   = 1     from [0:1];     // 1 where two cascodes share the gate, 0 where an amplifier drives it
    parameter real at   = 0     from [0:inf);   // gain of the amplifier driving the gate
    parameter real cft  = 0     from [0:inf);
    parameter real ccft = 0     from [0:inf);
    parameter real cxt  = 0;        // capacitive current of the node reaching the gates
    parameter real atp  = 1;        // top folding-node current reaching gp
    parameter real atn  = 0;        // top folding-node current reaching gn
    parameter real gob  = 0     from [0:inf);
    parameter real gcb  = 1e-3  from (0:inf);
    parameter real taub = 1e-9  from (0:inf);
    parameter real kb   = 1     from [0:1];
    parameter real ab   = 0     from [0:inf);
    parameter real cfb  = 0     from [0:inf);
    parameter real ccfb = 0     from [0:inf);
    parameter real cxb  = 0;
    parameter real abp  = 0;
    parameter real abn  = 1;

    // output gates gp and gn, coupled by the floating class-AB control
    parameter real g11  = 1e-7;
    parameter real g12  = 0;
    parameter real g21  = 0;
    parameter real g22  = 1e-7;
    parameter real c11  = 1e-12;
    parameter real c12  = 0;
    parameter real c21  = 0;
    parameter real c22  = 1e-12;
    parameter real tg11 = 0     from [0:inf);   // lag of each entry, 0 where c leads
    parameter real tg12 = 0     from [0:inf);
    parameter real tg21 = 0     from [0:inf);
    parameter real tg22 = 0     from [0:inf);
    parameter real cgdp = 0     from [0:inf);
    parameter real cgdn = 0     from [0:inf);

    // output stage
    parameter real gmp  = 1e-3;
    parameter real gmn  = 1e-3;
    parameter real go   = 1e-5  from [0:inf);
    parameter real co   = 0     from [0:inf);
    parameter real vq   = 0.9;      // output level of the characterisation
    parameter real vgo  = 0.1   from (0:inf);   // reach of go around vq

    // output swing
    parameter real vsw  = 0.03  from (0:inf);
    parameter real gsw  = 0.01  from (0:inf);
    parameter real vsoft = 0.005 from (0:inf);

    real vid, drive, pairt, pairb, top, bottom, high, low;

    analog begin
        vid = V(inp, inn) + vos;

        // input capacitances, seen through the source resistance
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        I(inp, inn) <+ ddt(cid * V(inp, inn));

        // input pairs' delay: q1 (1 + db1 x + db2 x^2) = vid and q2 = x q1,
        // so that x^2 q1 = (vid - q1 - db1 q2)/db2 needs no derivative
        I(q1) <+ V(q1) - vid + ddt(t0 * (db1 * V(q1) + db2 * V(q2)));
        I(q2) <+ V(q2) - ddt(t0 * V(q1));
        drive = V(q1) + da1 * V(q2) + da2 * (vid - V(q1) - db1 * V(q2)) / db2;

        // input pairs into the folding nodes, each limited by its tail
        pairt = itop * tanh(gmt * drive / itop);
        pairb = ibot * tanh(gmb * drive / ibot);

        // split nodes, driven by the input and by their capacitors
        I(sn) <+ gsn * (V(sn) - bsn * drive) + ddt(csn * V(sn));
        I(sp) <+ gsp * (V(sp) - bsp * drive) + ddt(csp * V(sp));
        I(sn, out) <+ ddt(ccsn * V(sn, out));
        I(sp, out) <+ ddt(ccsp * V(sp, out));

        // folding nodes
        I(ft) <+ got * V(ft) + ddt(cft * V(ft)) + gct * (V(ft) - V(ct)) - pairt
                 - ksn * gsn * V(sn) - ddt(kcn * V(sn));
        I(fb) <+ gob * V(fb) + ddt(cfb * V(fb)) + gcb * (V(fb) - V(cb)) - pairb
                 - ksp * gsp * V(sp) - ddt(kcp * V(sp));
        I(ft, out) <+ ddt(ccft * V(ft, out));
        I(fb, out) <+ ddt(ccfb * V(fb, out));

        // cascode gates
        // A normalised state, not a circuit node: unit conductance to the bias.
        // A gate shared by two cascodes (k = 1) follows its folding node through
        // both cascodes' gate capacitance; a gate driven by a regulating
        // amplifier (k = 0) moves against it by the gain a, with its pole 1/tau.
        I(ct) <+ V(ct) + at * V(ft) + ddt(taut * ((1 + kt) * V(ct) - kt * V(ft)));
        I(cb) <+ V(cb) + ab * V(fb) + ddt(taub * ((1 + kb) * V(cb) - kb * V(fb)));

        // output gates
        // every conductive current leaving a folding node reaches the gates,
        // limited in its swing, which sets the slew rate through the capacitors
        top    = ifold * tanh((got * V(ft) + gct * (V(ft) - V(ct))) / ifold);
        bottom = ifold * tanh((gob * V(fb) + gcb * (V(fb) - V(cb))) / ifold);
        // each entry g/(1 + s tg) + s c, the lag taken on a copy of its gate
        I(l11) <+ V(l11) - V(gp) + ddt(tg11 * V(l11));
        I(l12) <+ V(l12) - V(gn) + ddt(tg12 * V(l12));
        I(l21) <+ V(l21) - V(gp) + ddt(tg21 * V(l21));
        I(l22) <+ V(l22) - V(gn) + ddt(tg22 * V(l22));
        // the folding nodes' capacitive delivery, cxt and cxb, joins outside the limit
        I(gp) <+ g11 * V(l11) + g12 * V(l12) + ddt(c11 * V(gp) + c12 * V(gn)) - atp * top - abp * bottom
                 - ddt(atp * cxt * V(ft) + abp * cxb * V(fb));
        I(gn) <+ g21 * V(l21) + g22 * V(l22) + ddt(c21 * V(gp) + c22 * V(gn)) - atn * top - abn * bottom
                 - ddt(atn * cxt * V(ft) + abn * cxb * V(fb));
        I(gp, out) <+ ddt(cgdp * V(gp, out));
        I(gn, out) <+ ddt(cgdn * V(gn, out));

        // output stage
        // go is the output conductance at vq. It is bounded to vgo around vq
        // because a card taken at one level is also used for steps that start
        // far from it, where a linear go would demand milliamps.
        I(out, vss) <+ gmp * V(gp) + gmn * V(gn) + go * vgo * tanh((V(out, vss) - vq) / vgo)
                       + ddt(co * V(out, vss));

        // swing limits, soft within vsoft of each
        high = V(out, vss) - (V(vdd, vss) - vsw);
        low  = vsw - V(out, vss);
        I(out, vss) <+ gsw * vsoft * (ln(1 + exp(high / vsoft)) - ln(1 + exp(low / vsoft)));
    end
endmodule
