// ==============================================================================
// lossy_int.va   square-law lossy integrator node
// ==============================================================================
`include "disciplines.vams"

module lossy_int(x, o);
    inout x, o;
    electrical x, o;
    electrical lag;
    electrical middle;

    (*type="instance"*) parameter real beta = 1m     from (0:inf);
    (*type="instance"*) parameter real vt   = 0.4;
    (*type="instance"*) parameter real ib   = 10u    from (0:inf);
    (*type="instance"*) parameter real c    = 1p     from [0:inf);
    (*type="instance"*) parameter real gout = 0;
    (*type="instance"*) parameter real tau  = 0      from [0:inf);
    (*type="instance"*) parameter real cs   = 0      from [0:inf);
    (*type="instance"*) parameter real gs   = 1      from (0:inf);

    // The square law is rounded over vsmooth about the threshold, so that its
    // slope is continuous for Newton. At 50 mV of overdrive or more the
    // rounding changes the current by less than 1e-11.
    parameter real vsmooth = 2m from (0:inf);

    // Each copy reaches its destination through a lag of tau, the pole of its
    // switch and cascode nodes. The lagged state is held on an internal node
    // of one ohm, so that V(lag) is numerically the state in amperes.

    // The node's source admits a little more at high frequency than its
    // conductance and capacitance give: its middle node, cs, is reached
    // through gs. With cs = 0 the middle node is parted from x and grounded,
    // since a bare 1 S between them costs the node's precision.

    real overdrive, state, vq;

    analog begin
        // square law
        if (V(x) > vt)
            overdrive = V(x) - vt + vsmooth*ln(1 + exp((vt - V(x))/vsmooth));
        else
            overdrive = vsmooth*ln(1 + exp((V(x) - vt)/vsmooth));
        state = beta/2*overdrive*overdrive - ib;
        vq = vt + sqrt(2*ib/beta);

        // node: capacitor, diode, drain conductance
        I(x) <+ c*ddt(V(x)) + state + gout*(V(x) - vq);
        if (cs > 0) begin
            I(x, middle) <+ gs*V(x, middle);
            I(middle) <+ cs*ddt(V(middle));
        end else
            I(middle) <+ V(middle);

        // copy out
        I(lag) <+ V(lag) - state + tau*ddt(V(lag));
        I(o) <+ V(lag);
    end
endmodule
