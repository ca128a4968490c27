// Behavioural model of the odd-phase LC power-clock generator (odp.blocks.pcgen + off-chip L, Rs),
// steady state, FITTED per kit to transistor-level transients (odp/views/pcgen_model.py writes the
// model card from views/<kit>/pcgen_params.json). Outputs pc1..pc4: the ZVS ring of each node while its
// switch is off (half period, starting 0 V with inductor current Ia = Vdc*T/(4L)), clamped at 0 while it
// is on. Supply pins draw the fitted average currents (vdd: gate drivers and timebase inputs).
//   C_k   = cload_k + cpad + c_cell + c_lsb*code_k            (tank C of phase k)
//   w_k   = f_scale/sqrt(l*C_k)                               (free ring frequency)
//   v_k   = g_k*Vdc*(1 - cos(w_k*tau) + th_k*sin(w_k*tau)),  th_k = w_k*T/4, tau in [0, T/2)
//   g_k   = exp(g0 + g1*rs*w_k*C_k + g2*rload*w_k*cload_k^2/C_k + g3*(Vdd - vdd_nom) + g4*d_k + g5*d_k^2)
//           d_k = w_k/(2*pi*kappa*f) - 1 (detuning from zero-voltage switching), rs = 2*pi*kappa*f*l/q
//   lag_k = phi0 + s_phi*(C_k/mean(C) - 1)   extra delay in degrees of the clock
//   P_vdc = sum_k a1*rs*(w_k C_k Vp_k)^2 + a2*rload*(w_k cload_k Vp_k)^2 + f*C_k*Vp_k^2*(a3 + a4*d_k^2 + a5*d_k)
//   P_vdd = b_dd*f*Vdd^2
// Operating-point outputs (ngspice: @N1[f0_1] ...): f0_k = w_k/(2*pi), the tank resonance of phase k.
`include "constants.vams"
`include "disciplines.vams"

module pcgen(pc1, pc2, pc3, pc4, vdc, vdd, gnd);
    inout pc1, pc2, pc3, pc4, vdc, vdd, gnd;
    electrical pc1, pc2, pc3, pc4, vdc, vdd, gnd;

    // operating point (instance)
    (*type="instance"*) parameter real f = 13.56e6 from (0:inf);
    (*type="instance"*) parameter real l = 90e-6 from (0:inf);
    (*type="instance"*) parameter real q = 100 from (0:inf);
    (*type="instance"*) parameter real cpad = 0.5e-12 from [0:inf);
    (*type="instance"*) parameter real rload = 20e3 from [0:inf);
    (*type="instance"*) parameter real cload1 = 0.15e-12 from [0:inf);
    (*type="instance"*) parameter real cload2 = 0.15e-12 from [0:inf);
    (*type="instance"*) parameter real cload3 = 0.15e-12 from [0:inf);
    (*type="instance"*) parameter real cload4 = 0.15e-12 from [0:inf);
    (*type="instance"*) parameter real code1 = 4 from [0:inf);
    (*type="instance"*) parameter real code2 = 4 from [0:inf);
    (*type="instance"*) parameter real code3 = 4 from [0:inf);
    (*type="instance"*) parameter real code4 = 4 from [0:inf);
    // kit fit (model card)
    parameter real kappa = 1.2916 from (0:inf);
    parameter real c_cell = 0.3e-12 from (-inf:inf);
    parameter real c_lsb = 10e-15 from (-inf:inf);
    parameter real f_scale = 1 from (0:inf);
    parameter real vdd_nom = 1.8 from (0:inf);
    parameter real g0 = 0, g1 = 0, g2 = 0, g3 = 0, g4 = 0, g5 = 0;
    parameter real phi0 = 0, s_phi = 0;
    parameter real a1 = 1, a2 = 1, a3 = 0, a4 = 0, a5 = 0, b_dd = 0;

    (*desc="tank resonance of pc1", units="Hz"*) real f0_1;
    (*desc="tank resonance of pc2", units="Hz"*) real f0_2;
    (*desc="tank resonance of pc3", units="Hz"*) real f0_3;
    (*desc="tank resonance of pc4", units="Hz"*) real f0_4;

    real T, rs, vin, vdr, cm, c1, c2, c3, c4;
    real p1, p2, p3, p4;

    // tank C of one phase
    analog function real ctank;
        input cl, code, cpad_, c_cell_, c_lsb_;
        real cl, code, cpad_, c_cell_, c_lsb_;
        ctank = cl + cpad_ + c_cell_ + c_lsb_ * code;
    endfunction

    // one phase: node voltage (which = 0) or average power drawn from vdc (which = 1)
    analog function real phase;
        input which, t, f_, l_, ck, cl, cm, idx, vin, vdr, rs, rload_, kappa_, f_scale_, vdd_nom_,
              g0_, g1_, g2_, g3_, g4_, g5_, phi0_, s_phi_, a1_, a2_, a3_, a4_, a5_;
        real which, t, f_, l_, ck, cl, cm, idx, vin, vdr, rs, rload_, kappa_, f_scale_, vdd_nom_,
             g0_, g1_, g2_, g3_, g4_, g5_, phi0_, s_phi_, a1_, a2_, a3_, a4_, a5_;
        real T_, w, th, d, g, vp, ph, u, tau, v;
        begin
            T_ = 1 / f_;
            w = f_scale_ / sqrt(l_ * ck);
            th = w * T_ / 4;
            d = w / (2 * `M_PI * kappa_ * f_) - 1;
            g = exp(g0_ + g1_ * rs * w * ck + g2_ * rload_ * w * cl * cl / ck + g3_ * (vdr - vdd_nom_)
                    + g4_ * d + g5_ * d * d);
            if (which > 0.5) begin
                vp = g * vin * (1 + sqrt(1 + th * th));
                phase = a1_ * rs * pow(w * ck * vp, 2) + a2_ * rload_ * pow(w * cl * vp, 2)
                        + f_ * ck * vp * vp * (a3_ + a4_ * d * d + a5_ * d);
            end else begin
                // window of phase idx starts idx*T/4 (+ fitted delay in degrees) after pc1's
                ph = t * f_ - idx / 4 - (phi0_ + s_phi_ * (ck / cm - 1)) / 360;
                u = ph - floor(ph);
                if (u < 0.5) begin
                    tau = u * T_;
                    v = g * vin * (1 - cos(w * tau) + th * sin(w * tau));
                end else begin   // switch on: the node is pulled to 0 within ~T/200
                    tau = T_ / 2;
                    v = g * vin * (1 - cos(w * tau) + th * sin(w * tau)) * exp(-(u - 0.5) * 200);
                end
                phase = max(v, 0);
            end
        end
    endfunction

    analog begin
        T = 1 / f;
        rs = 2 * `M_PI * kappa * f * l / q;
        vin = max(V(vdc, gnd), 0);
        vdr = max(V(vdd, gnd), 1e-3);
        c1 = ctank(cload1, code1, cpad, c_cell, c_lsb);
        c2 = ctank(cload2, code2, cpad, c_cell, c_lsb);
        c3 = ctank(cload3, code3, cpad, c_cell, c_lsb);
        c4 = ctank(cload4, code4, cpad, c_cell, c_lsb);
        cm = (c1 + c2 + c3 + c4) / 4;
        f0_1 = f_scale / sqrt(l * c1) / (2 * `M_PI);
        f0_2 = f_scale / sqrt(l * c2) / (2 * `M_PI);
        f0_3 = f_scale / sqrt(l * c3) / (2 * `M_PI);
        f0_4 = f_scale / sqrt(l * c4) / (2 * `M_PI);
`define PH(W, C, CL, I) phase(W, $abstime, f, l, C, CL, cm, I, vin, vdr, rs, rload, kappa, f_scale, vdd_nom, g0, g1, g2, g3, g4, g5, phi0, s_phi, a1, a2, a3, a4, a5)
        V(pc1, gnd) <+ `PH(0, c1, cload1, 0);
        V(pc2, gnd) <+ `PH(0, c2, cload2, 1);
        V(pc3, gnd) <+ `PH(0, c3, cload3, 2);
        V(pc4, gnd) <+ `PH(0, c4, cload4, 3);
        p1 = `PH(1, c1, cload1, 0);
        p2 = `PH(1, c2, cload2, 1);
        p3 = `PH(1, c3, cload3, 2);
        p4 = `PH(1, c4, cload4, 3);
        I(vdc, gnd) <+ (p1 + p2 + p3 + p4) / max(vin, 1e-3);
        I(vdd, gnd) <+ b_dd * f * vdr;
        $bound_step(T / 200);
    end
endmodule
