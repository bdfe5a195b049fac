`include "constants.vams"
`include "disciplines.vams"

module oscillator(vctrl, sense, vcc, c2, phase);
    input vctrl;
    inout sense, vcc, phase;
    output c2;
    electrical vctrl, sense, vcc, c2, phase;

    // tuning at the held band
    parameter real fnom = 8e9 from (0:inf);
    parameter real vmid = 0.6;
    parameter real f0 = 8e9 from (0:inf);
    parameter real kv1 = 300e6;
    parameter real kv2 = 0;

    // injection
    parameter real gamma = 0.09 from [0:1);
    parameter real charge = 100e-15 from (0:inf);
    parameter real quiet = 0;
    parameter real idle = 0 from [0:inf);
    parameter real rsense = 1 from (0:inf);

    // divided output
    parameter real theta0 = 0;
    parameter real divide = 4 from (0:inf);
    parameter real lag = 0;
    parameter real vhigh = 1.2;
    parameter real sharp = 1e4 from (0:inf);
    parameter real late = 0.05e-12 from (0:inf);
    parameter real span = 50e-12 from (0:inf);

    real current, frequency, theta, pull, x, ahead;

    analog begin
        // injection pair collectors
        I(vcc, sense) <+ V(vcc, sense)/rsense;
        // the pair's standing current pulls both ways in each tank cycle, so only the pulse counts
        current = max(V(vcc, sense)/rsense - idle, 0);

        frequency = f0 + kv1*(V(vctrl) - vmid) + kv2*(V(vctrl) - vmid)*(V(vctrl) - vmid);

        // phase in tank cycles, rising zero crossings at whole cycles
        // The node holds only the departure from fnom*t, because the simulator's relative
        // tolerance on a node that grows to thousands of cycles would swamp a picosecond.
        theta = theta0 + fnom*$abstime + V(phase);

        // a pulse pulls the nearest zero crossing onto itself, gamma of the error per pulse
        pull = gamma/charge*current*sin(4*`M_PI*(theta - quiet))/(4*`M_PI);

        // The operating point starts the departure at zero, because no frequency balances at DC.
        // analysis("static") is not set in ngspice's transient operating point, so time is tested.
        if ($abstime <= 0)
            I(phase) <+ 1e-3*V(phase);
        else
            I(phase) <+ 1e-9*ddt(V(phase)) - 1e-9*(frequency - fnom - pull);

        // divided clock, high in the first half of each divided cycle
        x = (theta - lag)/divide;
        V(c2) <+ vhigh*0.5*(1 + tanh(sharp*sin(2*`M_PI*x)));

        // land a time point just after the next rising crossing, the only edge that clocks the divider
        // The way there is cut into equal steps of at most span, the run's step limit. A step cut short
        // by that limit lands just ahead of the crossing, where the bound rejects it and the simulator
        // climbs back from a fraction of a picosecond. OpenVAF has no ceil, hence -floor(-y).
        ahead = (floor(x) + 1 - x)*divide/max(frequency, 0.5*fnom) + late;
        $bound_step(ahead/(-floor(-ahead/span)));
    end
endmodule
