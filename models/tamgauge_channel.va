// Small-signal model of the tamgauge channel, with its parameters from block simulations.

`include "constants.vams"
`include "disciplines.vams"

// Each arm of the network is a ladder of this many sections, its body
// capacitance spread as the kit spreads it over the arm's units.
`define SECTIONS 7

`define ARM(from, to, node, r, c, label) \
    I(from, node[1]) <+ V(from, node[1])*`SECTIONS/(r) + white_noise(network_noise*4*`P_K*$temperature*`SECTIONS/(r), label); \
    for (k = 1; k < `SECTIONS - 1; k = k + 1) \
        I(node[k], node[k + 1]) <+ V(node[k], node[k + 1])*`SECTIONS/(r) + white_noise(network_noise*4*`P_K*$temperature*`SECTIONS/(r), label); \
    I(node[`SECTIONS - 1], to) <+ V(node[`SECTIONS - 1], to)*`SECTIONS/(r) + white_noise(network_noise*4*`P_K*$temperature*`SECTIONS/(r), label); \
    I(from, vss) <+ (c)/(2*`SECTIONS)*ddt(V(from, vss)); \
    I(to, vss) <+ (c)/(2*`SECTIONS)*ddt(V(to, vss)); \
    for (k = 1; k < `SECTIONS; k = k + 1) \
        I(node[k], vss) <+ (c)/`SECTIONS*ddt(V(node[k], vss));

module tamgauge_channel_model(vdd, vss, inp, inn, out, vmid);
    inout vdd, vss, inp, inn, out, vmid;
    electrical vdd, vss, inp, inn, out, vmid;
    electrical v1, fb1, fb2;
    electrical stage1_ota1, stage2_ota1, stage1_ota2, stage2_ota2;
    electrical noise_ota1, noise_ota2;
    electrical [1:`SECTIONS - 1] arm1, arm2, arm3, arm4;
    genvar k;

    // OTA1 and OTA2: loaded DC gain, gain-bandwidth and second pole
    parameter real a0_ota1 = 1e4 from (1:inf);
    parameter real gbw_ota1 = 300e3 from (0:inf);    // Hz
    parameter real pole2_ota1 = 1e6 from (0:inf);    // Hz
    parameter real a0_ota2 = 1e4 from (1:inf);
    parameter real gbw_ota2 = 300e3 from (0:inf);
    parameter real pole2_ota2 = 1e6 from (0:inf);
    parameter real r_out = 1 from (0:inf);          // Ohm, stiff next to the network

    // Input noise of each OTA: white density and 1/f corner
    parameter real white_ota1 = 1e-15 from [0:inf);  // V^2/Hz
    parameter real corner_ota1 = 100 from (0:inf);   // Hz
    parameter real exponent_ota1 = 1.0 from (0:2];
    parameter real white_ota2 = 1e-15 from [0:inf);
    parameter real corner_ota2 = 100 from (0:inf);
    parameter real exponent_ota2 = 1.0 from (0:2];

    // Gain network, with the capacitance that its nodes carry
    parameter real r1 = 49e6 from (0:inf);
    parameter real r2 = 1e6 from (0:inf);
    parameter real r3 = 0.5e6 from (0:inf);
    parameter real r4 = 24.5e6 from (0:inf);
    parameter real c1 = 1e-12 from [0:inf);          // body of each arm
    parameter real c2 = 1e-12 from [0:inf);
    parameter real c3 = 0.5e-12 from [0:inf);
    parameter real c4 = 0.5e-12 from [0:inf);
    parameter real c_across1 = 0 from [0:inf);       // lumped, across each arm
    parameter real cf = 13e-12 from [0:inf);
    parameter real c_across3 = 0 from [0:inf);
    parameter real c_across4 = 0 from [0:inf);
    parameter real c_fb1 = 3e-12 from [0:inf);
    parameter real c_fb2 = 3e-12 from [0:inf);
    parameter real network_noise = 1 from [0:1];     // 0 leaves the resistors silent

    // Mid-rail buffer: level as a share of the supply, output resistance, white noise
    parameter real mid_ratio = 0.5 from (0:1);
    parameter real r_mid = 1e3 from (0:inf);
    parameter real white_mid = 0 from [0:inf);       // V^2/Hz

    real w1_ota1, w2_ota1, w1_ota2, w2_ota2;
    real error_ota1, error_ota2;

    analog begin
        // Open-loop poles: the first from the DC gain and gain-bandwidth product
        w1_ota1 = `M_TWO_PI*gbw_ota1/a0_ota1;
        w2_ota1 = `M_TWO_PI*pole2_ota1;
        w1_ota2 = `M_TWO_PI*gbw_ota2/a0_ota2;
        w2_ota2 = `M_TWO_PI*pole2_ota2;

        // INPUT NOISE
        // One ohm to vss turns each noise current into its own input voltage.
        I(noise_ota1, vss) <+ V(noise_ota1, vss);
        I(noise_ota1, vss) <+ white_noise(white_ota1, "white_ota1");
        I(noise_ota1, vss) <+ flicker_noise(white_ota1*pow(corner_ota1, exponent_ota1), exponent_ota1, "flicker_ota1");
        I(noise_ota2, vss) <+ V(noise_ota2, vss);
        I(noise_ota2, vss) <+ white_noise(white_ota2, "white_ota2");
        I(noise_ota2, vss) <+ flicker_noise(white_ota2*pow(corner_ota2, exponent_ota2), exponent_ota2, "flicker_ota2");

        // OTA1, follower of inn
        error_ota1 = V(inn, fb1) + V(noise_ota1, vss);
        I(stage1_ota1, vss) <+ V(stage1_ota1, vss) - a0_ota1*error_ota1;
        I(stage1_ota1, vss) <+ ddt(V(stage1_ota1, vss))/w1_ota1;
        I(stage2_ota1, vss) <+ V(stage2_ota1, vss) - V(stage1_ota1, vss);
        I(stage2_ota1, vss) <+ ddt(V(stage2_ota1, vss))/w2_ota1;
        I(v1, vss) <+ (V(v1, vss) - V(stage2_ota1, vss))/r_out;

        // OTA2, driving out
        error_ota2 = V(inp, fb2) + V(noise_ota2, vss);
        I(stage1_ota2, vss) <+ V(stage1_ota2, vss) - a0_ota2*error_ota2;
        I(stage1_ota2, vss) <+ ddt(V(stage1_ota2, vss))/w1_ota2;
        I(stage2_ota2, vss) <+ V(stage2_ota2, vss) - V(stage1_ota2, vss);
        I(stage2_ota2, vss) <+ ddt(V(stage2_ota2, vss))/w2_ota2;
        I(out, vss) <+ (V(out, vss) - V(stage2_ota2, vss))/r_out;

        // GAIN NETWORK
        `ARM(vmid, fb1, arm1, r1, c1, "r1")
        `ARM(fb1, v1, arm2, r2, c2, "r2")
        `ARM(v1, fb2, arm3, r3, c3, "r3")
        `ARM(fb2, out, arm4, r4, c4, "r4")
        I(vmid, fb1) <+ c_across1*ddt(V(vmid, fb1));
        I(fb1, v1) <+ cf*ddt(V(fb1, v1));
        I(v1, fb2) <+ c_across3*ddt(V(v1, fb2));
        I(fb2, out) <+ c_across4*ddt(V(fb2, out));
        I(fb1, vss) <+ c_fb1*ddt(V(fb1, vss));
        I(fb2, vss) <+ c_fb2*ddt(V(fb2, vss));

        // MID-RAIL
        I(vmid, vss) <+ (V(vmid, vss) - mid_ratio*V(vdd, vss))/r_mid;
        I(vmid, vss) <+ white_noise(white_mid/(r_mid*r_mid), "mid");
    end
endmodule
