// =============================================================================
// elacas_model.sv  timed real-number model of the residue stage
// =============================================================================

`timescale 1ns / 1ps

module elacas_model #(
    // Defaults: the model bench at tt, code 4, with the blocks bench at 1.3 V
    // (signoff sim of the model bench at tt on the extracted core).

    // stages (S, F): transconductances at 10 MHz, each inner stage's
    // conductance set for its gain at 1 kHz
    parameter real GM1   = 126.266e-6,
    parameter real G1    = 0.791449e-6,
    parameter real C1    = 0.379751e-12,
    parameter real GM2   = 115.665e-6,
    parameter real G2    = 0.742346e-6,
    parameter real C2    = 1.38427e-12,
    parameter real GM3   = 701.353e-6,
    parameter real GMF   = 2568.82e-6,
    parameter real GMO   = 5366.93e-6,

    // output conductance at 0.5, 0.7, 0.9, 1.1 and 1.3 V (S)
    parameter real GL05  = 75.8846e-6,
    parameter real GL07  = 63.4386e-6,
    parameter real GL09  = 63.9593e-6,
    parameter real GL11  = 69.535e-6,
    parameter real GL13  = 82.8903e-6,

    // capacitors (F): CL with CC and the next stage's CN on vout
    parameter real CS    = 0.999824e-12,
    parameter real CF    = 0.49971e-12,
    parameter real CX    = 0.595096e-12,
    parameter real CL    = 2.25262e-12,
    parameter real CB    = 25e-15,
    parameter real CC    = 99.4e-15,
    parameter real CN    = 0.999939e-12,

    // output level of the extraction, where the stage currents balance, and
    // v2 at that level (V)
    parameter real VOP   = 1.3,
    parameter real V2OP  = 0.919773,

    // short-circuit current limits, highest and lowest (A)
    parameter real I1HI  = 19.6367e-6,
    parameter real I1LO  = -16.7666e-6,
    parameter real I2HI  = 19.7396e-6,
    parameter real I2LO  = -18.4568e-6,
    parameter real I3HI  = 111.938e-6,
    parameter real I3LO  = -139.237e-6,
    parameter real IFHI  = 362.849e-6,
    parameter real IFLO  = -343.109e-6,
    parameter real IOHI  = 599.829e-6,
    parameter real IOLO  = -653.964e-6,

    // trim code of the extraction, and the integration step (ns)
    parameter int  CODE  = 4,
    parameter real STEP  = 0.01
) (
    input  real        vin, vcmx, vrefp, vrefm, vrefn, vnpre,
    input  logic       s_in, s_fb, s_rp, s_rm, s_rn, s_nx,
    input  logic [2:0] tr,
    output real        vout
);

    localparam real DT = STEP * 1e-9;

    // -------------------------------------------------------------------------
    // Output conductance over the range
    // -------------------------------------------------------------------------
    // The conductance is linear between the five levels and flat outside. Its
    // current is the exact integral from VOP, so that the static current
    // follows the level and not only the slope at one point.

    real level [0:4];
    real conductance [0:4];
    real integral [0:4];
    real balance;

    initial begin
        level       = '{0.5, 0.7, 0.9, 1.1, 1.3};
        conductance = '{GL05, GL07, GL09, GL11, GL13};
        integral[2] = 0.0;
        for (int k = 3; k <= 4; k++)
            integral[k] = integral[k - 1] + 0.5 * (level[k] - level[k - 1]) * (conductance[k] + conductance[k - 1]);
        for (int k = 1; k >= 0; k--)
            integral[k] = integral[k + 1] - 0.5 * (level[k + 1] - level[k]) * (conductance[k] + conductance[k + 1]);
        balance = integral_at(VOP);
    end

    function automatic real integral_at(input real v);
        int  k;
        real slope;
        if (v <= level[0]) return integral[0] + conductance[0] * (v - level[0]);
        if (v >= level[4]) return integral[4] + conductance[4] * (v - level[4]);
        k = v < level[1] ? 0 : v < level[2] ? 1 : v < level[3] ? 2 : 3;
        slope = (conductance[k + 1] - conductance[k]) / (level[k + 1] - level[k]);
        return integral[k] + (v - level[k]) * (conductance[k] + 0.5 * slope * (v - level[k]));
    endfunction

    function automatic real load_current(input real v);
        return integral_at(v) - balance;
    endfunction

    // -------------------------------------------------------------------------
    // Transconductors
    // -------------------------------------------------------------------------
    // Each pair steers its whole tail at a large input, so its current is
    // gm v, bent onto the limits of the large-signal sweep by a tanh. The two
    // sides differ because of mirror errors and the standing output current.

    function automatic real steer(input real linear, input real high, input real low);
        return linear >= 0.0 ? high * $tanh(linear / high) : low * $tanh(linear / low);
    endfunction

    // OTA3's tail is 14 base units and 2 units a code step, so it scales as
    // (7 + tr) / (7 + CODE), and gm3 as its square root. A trim code with an
    // unknown bit, as from a gate netlist before its first delay, keeps the
    // last known code.
    int  code = CODE;
    real tail3, gm3;

    always @(tr)
        if (!$isunknown(tr))
            code = tr;

    always @(code) begin
        tail3 = (7.0 + code) / (7.0 + CODE);
        gm3   = GM3 * $sqrt(tail3);
    end

    initial begin
        tail3 = 1.0;
        gm3   = GM3;
    end

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // v1 and v2 are the inner stage levels less their balanced levels. qx, qo
    // and qb are the charges on x, vout and cb, which an open switch keeps.

    real x, cb, v1, v2;
    real qx, qo, qb;
    real i1, i2, iout;
    bit  started = 0;
    bit  laid = 0;
    bit  sampled = 0;

    // CL is measured with CC and the next stage's capacitor on vout. CC sits
    // there while S_fb is open, and the next stage's capacitor while its
    // switch s_nx is closed; in phase 1 it is held at vnpre.
    function automatic real load();
        return CL - (laid ? CC : 0.0) - (sampled ? 0.0 : CN);
    endfunction

    function automatic real charge_x();
        return CS * (x - cb) + CF * (x - vout) + CX * x;
    endfunction

    function automatic real charge_out();
        return CF * (vout - x) + load() * vout;
    endfunction

    function automatic real charge_b();
        return CS * (cb - x) + CB * cb;
    endfunction

    // -------------------------------------------------------------------------
    // Switched network
    // -------------------------------------------------------------------------
    // Node voltages from the charges and the switches. A closed S_fb joins x
    // and vout into one node with their summed charge, and a closed bottom
    // switch sets cb. With every switch open the three charges hold.

    // x and vout from the charge equations on x and on vout, with the
    // bottom plate's share folded into cx_total and q_total
    task automatic node_levels(input real cx_total, input real q_total);
        real a22, det;
        if (s_fb === 1'b1) begin
            x    = (q_total + qo) / (cx_total - CF + load());
            vout = x;
        end else begin
            a22  = CF + load();
            det  = cx_total * a22 - CF * CF;
            x    = (q_total * a22 + CF * qo) / det;
            vout = (cx_total * qo + CF * q_total) / det;
        end
    endtask

    task automatic redistribute();
        int   closed;
        real  source, share;

        closed = 0;
        source = 0.0;
        if (s_in === 1'b1) begin closed++; source += vin;   end
        if (s_rp === 1'b1) begin closed++; source += vrefp; end
        if (s_rm === 1'b1) begin closed++; source += vrefm; end
        if (s_rn === 1'b1) begin closed++; source += vrefn; end

        if (closed > 0) begin
            // two closed bottom switches short their sources, taken as equal resistors
            cb = source / closed;
            node_levels(CS + CF + CX, qx + CS * cb);
        end else begin
            // cb floats on Cs: cb = (qb + CS x) / (CS + CB)
            share = CS / (CS + CB);
            node_levels(CS * (1.0 - share) + CF + CX, qx + share * qb);
            cb = (qb + CS * x) / (CS + CB);
        end

        qx = charge_x();
        qo = charge_out();
        qb = charge_b();
    endtask

    // -------------------------------------------------------------------------
    // Integration
    // -------------------------------------------------------------------------
    // Forward Euler at STEP. The fastest loop, the unity-gain reset, has a time
    // constant near 0.5 ns. Halving STEP from 10 ps moved the tt step's
    // settling time by 0.04%.

    always #(STEP) begin
        if (!started) begin
            started = 1;
            x    = vcmx;
            vout = vcmx;
            cb   = vin;
            v1   = 0.0;
            v2   = 0.0;
            qx   = charge_x();
            qo   = charge_out();
            qb   = charge_b();
        end

        // CC, the carry capacitor, follows vout while S_fb is open and is laid
        // onto v2 when S_fb closes, taking its charge from one node to the
        // other.
        if (s_fb === 1'b1 && !laid) begin
            laid = 1;
            qo = qo - CC * vout;
            v2 = (C2 * v2 + CC * (vout - V2OP)) / (C2 + CC);
        end else if (s_fb !== 1'b1 && laid) begin
            laid = 0;
            qo = qo + CC * (V2OP + v2);
        end

        // The next stage's capacitor joins vout with its charge at vnpre as
        // s_nx closes, and leaves with its charge at vout as s_nx opens.
        if (s_nx === 1'b1 && !sampled) begin
            sampled = 1;
            qo = qo + CN * vnpre;
        end else if (s_nx !== 1'b1 && sampled) begin
            sampled = 0;
            qo = qo - CN * vout;
        end

        // stage currents
        i1   = steer(GM1 * (x - vcmx), I1HI, I1LO);
        i2   = steer(GM2 * v1, I2HI, I2LO);
        iout = steer(-GMO * (x - vcmx), IOHI, IOLO)
             + steer(-GMF * v1, IFHI, IFLO)
             + steer(-gm3 * v2, I3HI * tail3, I3LO * tail3)
             - load_current(vout);

        // stage nodes and output charge
        v1 = v1 + DT * (i1 - G1 * v1) / C1;
        v2 = v2 + DT * (i2 - G2 * v2) / (laid ? C2 + CC : C2);
        qo = qo + DT * iout;

        redistribute();
    end

endmodule
