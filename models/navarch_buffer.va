// =============================================================================
// navarch_buffer.va  Behavioural model of the ADC driver macro
// =============================================================================

`include "disciplines.vams"
`include "constants.vams"

module navarch_buffer(vdd, vss, inp, out, en, t5, t4, t3, t2, t1, t0);

inout  vdd, vss, out;
input  inp, en, t5, t4, t3, t2, t1, t0;
electrical vdd, vss, inp, out, en, t5, t4, t3, t2, t1, t0;
electrical fb, o1, miller;

// The defaults only make a module that runs alone. The model bench fits
// the values below from the transistors at its corner and writes them into
// the model card of the run (model_card.spice). It takes cc from the drawn
// MIM simulated at the corner, keeps rz, rtop and rbottom at their drawn
// values, raises c2 from zero in 0.1 pF steps until the fitted loop meets
// both phases, and leaves vsoft, gclamp and vlogic, the smoothing of the
// clamps and logic inputs, at their defaults.

// first stage
parameter real gm1    = 250e-6  from (0:inf);    // pair transconductance (S)
parameter real irise  = 100e-6  from (0:inf);    // first-stage current limit, out rising (A)
parameter real ifall  = 100e-6  from (0:inf);    // first-stage current limit, out falling (A)
parameter real r1     = 100e6   from (0:inf);    // resistance at o1 (ohm)
parameter real c1     = 0.2e-12 from [0:inf);    // capacitance at o1 (F)

// compensation
parameter real cc     = 2.6e-12 from (0:inf);    // Miller capacitor (F)
parameter real rz     = 2e3     from [0:inf);    // nulling resistor (ohm)

// output stage
parameter real gm2    = 2e-3    from (0:inf);    // transconductance (S)
parameter real r2     = 20e3    from (0:inf);    // output resistance (ohm)
parameter real c2     = 0       from [0:inf);    // own capacitance at out (F)
parameter real headhi = 0.2     from [0:inf);    // highest out below vdd (V)
parameter real headlo = 0.05    from [0:inf);    // lowest out above vss (V)

// feedback network
parameter real rtop   = 90e3    from (0:inf);
parameter real rbottom = 10e3   from (0:inf);

// input offset v(fb) - v(inp), trim code offset binary
parameter real os0    = 0;                       // en low (V)
parameter real shift  = 0;                       // en high at code 0, less os0 (V)
parameter real w0 = 0, w1 = 0, w2 = 0, w3 = 0, w4 = 0, w5 = 0;   // bit weights (V)

// Clamps and logic inputs are smooth over a few mV so that Newton sees a
// continuous derivative everywhere.
parameter real vsoft  = 10e-3   from (0:inf);
parameter real gclamp = 10e-3   from (0:inf);
parameter real vlogic = 20e-3   from (0:inf);

real supply, middle, high, low;
real code_offset, offset, vid, limit, i1;

// smooth ramp: 0 below zero, x above
analog function real softplus;
    input x;
    real x;
    begin
        if (x > 40.0)
            softplus = x;
        else
            softplus = ln(1.0 + exp(x));
    end
endfunction

// logic level of a pin, 0 to 1
analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    begin
        level = 0.5 * (1.0 + tanh((v - threshold) / width));
    end
endfunction

analog begin
    supply = V(vdd, vss);
    middle = 0.5 * supply;

    // offset against enable and code
    code_offset = w0 * level(V(t0, vss), middle, vlogic)
                + w1 * level(V(t1, vss), middle, vlogic)
                + w2 * level(V(t2, vss), middle, vlogic)
                + w3 * level(V(t3, vss), middle, vlogic)
                + w4 * level(V(t4, vss), middle, vlogic)
                + w5 * level(V(t5, vss), middle, vlogic);
    offset = os0 + level(V(en, vss), middle, vlogic) * (shift + code_offset);

    // first stage: tanh of the pair, its limit set by the edge's current
    vid = V(inp, fb) + offset;
    if (vid > 0)
        limit = irise;
    else
        limit = ifall;
    i1 = limit * tanh(gm1 * vid / limit);
    I(o1, vss) <+ i1;
    I(o1, vss) <+ (V(o1, vss) - middle) / r1;
    I(o1, vss) <+ c1 * ddt(V(o1, vss));

    // o1 stays between the rails
    I(o1, vss) <+ gclamp * vsoft * (softplus((V(o1, vss) - supply) / vsoft)
                                  - softplus(-V(o1, vss) / vsoft));

    // Miller capacitor and nulling resistor
    I(o1, miller)  <+ V(o1, miller) / rz;
    I(miller, out) <+ cc * ddt(V(miller, out));

    // inverting output stage
    I(out, vss) <+ gm2 * (V(o1, vss) - middle);
    I(out, vss) <+ (V(out, vss) - middle) / r2;
    I(out, vss) <+ c2 * ddt(V(out, vss));

    // output limits follow the supply
    high = supply - headhi;
    low  = headlo;
    I(out, vss) <+ gclamp * vsoft * (softplus((V(out, vss) - high) / vsoft)
                                   - softplus((low - V(out, vss)) / vsoft));

    // gain of 10
    I(out, fb) <+ V(out, fb) / rtop;
    I(fb, vss) <+ V(fb, vss) / rbottom;
end

endmodule
