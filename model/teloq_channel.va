// ============================================================================
// teloq_channel.va             linear channel, photodiode to latch input
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module teloq_channel(pd_in, lat_p, lat_n, vss);
  inout pd_in, lat_p, lat_n, vss;
  electrical pd_in, lat_p, lat_n, vss;
  electrical pre, eq, ref, stage1, stage2, stage3, stage4;

  // ----------------------------------------------------------------------------
  // Input node
  // ----------------------------------------------------------------------------
  parameter real cpd   = 1e-12;
  parameter real idark = 1e-9;
  parameter real rr    = 40e3;
  parameter real vb    = 0.672;
  parameter real cin   = 0.1e-12  from [0:inf);
  parameter real cgd   = 15e-15   from [0:inf);

  // ----------------------------------------------------------------------------
  // Preamplifier, large-signal transfer about the dark gate level
  // ----------------------------------------------------------------------------
  parameter real vg0   = 0.672;
  parameter real vpre0 = 0.605;
  parameter real p1    = -12.7;
  parameter real p2    = 0.0;
  parameter real p3    = 0.0;
  parameter real p4    = 0.0;
  parameter real p5    = 0.0;
  parameter real go    = 0.37e-3  from (0:inf);
  parameter real cpre  = 0.1e-12  from [0:inf);

  // ----------------------------------------------------------------------------
  // Equalizer at the trimmed code
  // ----------------------------------------------------------------------------
  parameter real r1    = 53e3     from (0:inf);
  parameter real c1    = 1e-12    from [0:inf);
  parameter real r2    = 3.1e3    from (0:inf);
  parameter real ceq   = 0.9e-12  from [0:inf);
  parameter real veq0  = 0.034;

  // ----------------------------------------------------------------------------
  // Reference filter, fed by the dark replica
  // ----------------------------------------------------------------------------
  parameter real vrep  = 0.038;
  parameter real rf    = 20e3     from (0:inf);
  parameter real cf    = 20e-12   from (0:inf);
  parameter real cx    = 0.4e-12  from [0:inf);

  // ----------------------------------------------------------------------------
  // Post-amplifier: static limit, then its zero and poles
  // ----------------------------------------------------------------------------
  parameter real a0    = 14.7;
  parameter real vos   = 0.0;
  parameter real vlim  = 1.0      from (0:inf);
  parameter real fz    = 24e6     from (0:inf);
  parameter real fp1   = 45e6     from (0:inf);
  parameter real fp2   = 140e6    from (0:inf);
  parameter real fp3   = 410e6    from (0:inf);
  parameter real fz2   = -1.1e9   exclude 0;
  parameter real vcm   = 0.33;

  // internal nodes carry volts through 1 kohm, so their currents stay near 1 mA
  parameter real rnode = 1e3;
  parameter real rout  = 1.0;

  real gate_drop, transfer, thevenin, limited;

  analog begin
    // input node: photodiode, return resistor, gate and Miller capacitance
    I(pd_in, vss) <+ idark + (V(pd_in, vss) - vb) / rr;
    I(pd_in, vss) <+ ddt((cpd + cin) * V(pd_in, vss));
    I(pd_in, pre) <+ ddt(cgd * V(pd_in, pre));

    // preamplifier as a Norton source, exact at DC with the equalizer's load
    gate_drop = V(pd_in, vss) - vg0;
    transfer  = gate_drop * (p1 + gate_drop * (p2 + gate_drop * (p3 + gate_drop * (p4 + gate_drop * p5))));
    thevenin  = vpre0 + transfer;
    I(pre, vss) <+ go * V(pre, vss) - (go + 1.0 / (r1 + r2)) * thevenin;
    I(pre, vss) <+ ddt(cpre * V(pre, vss));

    // lead equalizer
    I(pre, eq) <+ V(pre, eq) / r1 + ddt(c1 * V(pre, eq));
    // R2 returns to a small offset, so that eq's dark level is exact where
    // the poly resistors' voltage coefficient bends the divider's DC ratio
    I(eq, vss) <+ (V(eq, vss) - (veq0 * (r1 + r2) - vpre0 * r2) / r1) / r2;
    I(eq, vss) <+ ddt(ceq * V(eq, vss));

    // reference, with eq's share through the post-amplifier's input pair,
    // whose load on eq is already part of ceq and so is not applied again
    I(ref, vss) <+ (V(ref, vss) - vrep) / rf + ddt(cf * V(ref, vss));
    I(ref, vss) <+ ddt(cx * V(ref, eq));

    // post-amplifier
    limited = vlim * tanh(a0 * (V(eq, ref) - vos) / vlim);
    I(stage1, vss) <+ (V(stage1, vss) - limited) / rnode;
    I(stage1, vss) <+ ddt(V(stage1, vss)) / (`M_TWO_PI * fp1 * rnode);
    I(stage2, vss) <+ (V(stage2, vss) - V(stage1, vss) - ddt(V(stage1, vss)) / (`M_TWO_PI * fz)) / rnode;
    I(stage2, vss) <+ ddt(V(stage2, vss)) / (`M_TWO_PI * fp2 * rnode);
    I(stage3, vss) <+ (V(stage3, vss) - V(stage2, vss)) / rnode;
    I(stage3, vss) <+ ddt(V(stage3, vss)) / (`M_TWO_PI * fp3 * rnode);
    I(stage4, vss) <+ (V(stage4, vss) - V(stage3, vss) - ddt(V(stage3, vss)) / (`M_TWO_PI * fz2)) / rnode;

    // latch input about its common mode
    I(lat_p, vss) <+ (V(lat_p, vss) - vcm - 0.5 * V(stage4, vss)) / rout;
    I(lat_n, vss) <+ (V(lat_n, vss) - vcm + 0.5 * V(stage4, vss)) / rout;
  end

endmodule
