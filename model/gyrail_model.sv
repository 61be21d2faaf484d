// Real-number model of the gyrail regulator macro, with its own range sequencer.
//
// The analog part is integrated with a fixed step. Each fast node (the fold node
// F, the mirror diode D, the driver input NI and the two pass gates) is a
// first-order lag whose time constant follows its device's gm at the present
// current, updated exactly for that step, so the update stays stable however
// small the node's time constant gets. The output and VAMP are plain capacitors.
// Parameters come from block simulations at one corner (gyrail_model_params.svh,
// written by benches/model.py), and a bench may include another corner's file.

`timescale 1ns / 1ps

module gyrail_model (
    input  real  vin,        // battery, V (2.0 to 3.3)
    input  real  vref,       // reference, V (0.6)
    input  real  ibias,      // bias reference current, A (100 nA)
    input  real  iload,      // load current out of VCORE, A
    input  logic en,
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    output logic range_ack,
    output logic range_busy,
    output real  vcore
);

    `include "gyrail_model_params.svh"

    // integration step, extra load capacitance, start regulating at time zero
    parameter real STEP_NS  = 0.5;
    parameter real C_EXTRA  = 0.0;
    parameter bit  START_ON = 1'b1;
    parameter real VREF_NOM = 0.6;

    // Low-range bleed at D, BLEED_D_LOW, split between D and NI as drawn: 275 nA
    // comes back in at D less the plate hold's 100 nA, and 3 x 25 nA leaves NI.
    parameter real BLEED_D_SHARE  = 0.875;
    parameter real BLEED_NI_SHARE = 0.125;

    // the plate hold's W/L over MCG2's (1/2 um against 16/1 um)
    parameter real HOLD_RATIO = 1.0 / 32.0;

    // range and enable timing
    parameter real TAU_BIAS     = 300e-9;   // high-range legs turn on over about 1 us
    parameter real SEGL_RAMP    = 1e-6;     // large driver's slow gate
    parameter real TAU_SEG_OFF  = 20e-9;    // driver switches open fast
    parameter real TAU_VAMP_OFF = 1e-6;     // VAMP hold-down while disabled

    // sequencer
    logic bias_hi, segl_en, segs_off;

    gyrail_seq sequencer (.clk(clk), .rst_n(rst_n), .range_req(range_req), .bias_hi(bias_hi), .segl_en(segl_en), .segs_off(segs_off), .range_ack(range_ack), .range_busy(range_busy));

    // EKV drain current and its gm: i = is*ln^2(1 + exp((v - vt)/(2 nut)))
    function automatic real ekv(input real v, input real is, input real vt, input real nut);
        real x, q;
        x = (v - vt) / (2.0 * nut);
        q = (x > 30.0) ? x : $ln(1.0 + $exp(x));
        return is * q * q;
    endfunction

    // the gate-source voltage at which ekv() gives i
    function automatic real ekv_vgs(input real i, input real is, input real vt, input real nut);
        return vt + 2.0 * nut * $ln($exp($sqrt(i / is)) - 1.0);
    endfunction

    function automatic real ekv_gm(input real i, input real is, input real nut);
        real q;
        q = $sqrt(((i > 1e-15) ? i : 1e-15) / is);
        return ((i > 1e-15) ? i : 1e-15) * (1.0 - $exp(-q)) / (q * nut);
    endfunction

    // lag of a node towards its target over one step
    function automatic real settle(input real now, input real target, input real tau, input real dt);
        return target + (now - target) * $exp(-dt / tau);
    endfunction


    // Diode-loaded node, as the voltage that its device's current follows: the
    // input current charges c against the device (mirrored 1:ratio) and g_par.
    // Exponential Euler about the present voltage, so a node that starts from
    // zero current slews and never overshoots its settled value by much.
    function automatic real node_step(input real v, input real i_in, input real is, input real vt,
                                      input real nut, input real ratio, input real g_par, input real c,
                                      input real dt);
        real i_dev, g;
        i_dev = ekv(v, is, vt, nut) / ratio;
        g = ekv_gm(i_dev * ratio, is, nut) / ratio + g_par + 1e-12;
        return v + (i_in - i_dev - v * g_par) / g * (1.0 - $exp(-g * dt / c));
    endfunction

    // pass segment's drop: triode at low headroom, channel-length modulation above
    function automatic real headroom(input real vsd);
        if (vsd <= 0.0)
            return 0.0;
        return $tanh(vsd / PASS_VDSAT) * (1.0 + PASS_LAMBDA * (vsd - PASS_VSD_FIT));
    endfunction

    // model state
    real h;                   // high-range bias, 0 to 1
    real seg_l, seg_s;        // large and small drivers enabled, 0 to 1
    real vamp;
    real i1, i_fold, i_d, i_ni;
    real vgs_fold, vsg_d;     // MCG2's gate-source and MPI's source-gate voltages
    real vsg_s, vsg_l;        // pass gate drives, VIN - PG
    real i_pass, i_drv_s, i_drv_l;
    real dvcore, i_cc;        // CC's current into F through its series path
    real v_rcc;               // drop across that path, towards F
    real v_hold, i_hold;      // the plate hold's source below its rest, and its current out of D beyond its bias unit
    real dvbc;                // VBC's sag below its bias
    real i_lr, v_lr;          // D's RC load to VIN: current into D, voltage on its capacitor
    real dvgs, df, g_cc, dpg_l, restore_bc;
    real i_fold_target, i_d_target, i_ni_target;
    real i_sink, bleed, bleed_d, bleed_h, gain_s, gain_l, gm_ea, islew_src, islew_snk, rout_ea;
    real x_ea, i_ea, e_ea, c_out, dt;

    initial begin
        dt = STEP_NS * 1e-9;
        c_out = C_OUT + C_EXTRA;
        h = 0.0;
        seg_l = 0.0;
        seg_s = 1.0;
        vcore = 0.0;
        vamp = 0.0;
        i1 = 0.0;
        i_fold = 0.0;
        i_d = 0.0;
        i_ni = 0.0;
        vgs_fold = 0.0;
        vsg_d = 0.0;
        vsg_s = 0.0;
        vsg_l = 0.0;
        dvcore = 0.0;
        i_cc = 0.0;
        v_rcc = 0.0;
        v_hold = 0.0;
        i_hold = 0.0;
        dvbc = 0.0;
        dpg_l = 0.0;
        i_lr = 0.0;
        v_lr = 0.0;
        if (START_ON) begin
            vcore = VREF_NOM / DIV_RATIO;
            vamp = vcore - VSG1_OP;
        end
    end

    always #(STEP_NS) begin
        // bias and driver enables
        h     = settle(h, (en && bias_hi) ? 1.0 : 0.0, TAU_BIAS, dt);
        if (en && segl_en)
            seg_l = (seg_l + dt / SEGL_RAMP > 1.0) ? 1.0 : seg_l + dt / SEGL_RAMP;
        else
            seg_l = settle(seg_l, 0.0, TAU_SEG_OFF, dt);
        seg_s = settle(seg_s, (segl_en && segs_off) ? 0.0 : 1.0, TAU_SEG_OFF, dt);

        // bias currents scale with IBIAS
        i_sink       = (en ? ibias / IBIAS_FIT : 0.0) * ((1.0 - h) * IF_LOW + h * IF_HIGH);
        bleed     = (en ? ibias / IBIAS_FIT : 0.0) * (1.0 - h) * BLEED;
        bleed_d   = (en ? ibias / IBIAS_FIT : 0.0) * (1.0 - h) * BLEED_D_LOW;
        bleed_h   = (en ? ibias / IBIAS_FIT : 0.0) * h * BLEED_HIGH_D;
        // GAIN_S_HIGH is measured in state 1/0/0, with the hand-over bank on; in
        // 1/1/0 the bank is off, so there the small driver's share of the drive
        // (a few percent beside the large one) is about three times too large
        gain_s    = (1.0 - h) * GAIN_S_LOW + h * GAIN_S_HIGH;
        gain_l    = h * GAIN_L_HIGH;
        // the amplifier's tail and folding scale with the large driver's enable
        e_ea      = (en && segl_en) ? 1.0 : 0.0;
        gm_ea     = (1.0 - e_ea) * GM_EA_LOW + e_ea * GM_EA_HIGH;
        islew_src = (1.0 - e_ea) * ISRC_EA_LOW + e_ea * ISRC_EA_HIGH;
        islew_snk = (1.0 - e_ea) * ISNK_EA_LOW + e_ea * ISNK_EA_HIGH;
        rout_ea   = (1.0 - e_ea) * ROUT_EA_LOW + e_ea * ROUT_EA_HIGH;

        // FVF sense: MCG1 unit, and its bank as the bias rises
        i1 = (1.0 - h) * ekv(vcore - vamp, IS1_LOW, VT1_LOW, NUT1_LOW)
           + h * ekv(vcore - vamp, IS1_HIGH, VT1_HIGH, NUT1_HIGH);

        // Fold node F. vgs_fold is MCG2's drive at a fixed source, so F moves by
        // (dVBC - dvgs_fold) / N_FOLD. VBC hangs on the bias's 100 nA diodes, so
        // the fold and driver nodes drag it along by K_BC of F's fall, and PG_L
        // by K_PG of its own through the driver's cascode, until TAU_BC brings it
        // back; F then has to fall further for the same I2. While the large
        // driver is enabled, CC and R_CC in series join F to VCORE; otherwise
        // the plate is held and CC carries nothing.
        i_fold_target = i_sink + bleed - i1;
        g_cc = segl_en ? 1.0 / ((N_FOLD - K_BC) * R_CC) : 0.0;
        i_cc = segl_en ? v_rcc / R_CC : 0.0;
        // VBC's diodes let go as it sags, so its return slows to ibias over its
        // capacitance below V_BC; above its bias they pull it back faster
        restore_bc = V_BC * ($exp((dvbc > 5.0 * V_BC) ? 5.0 : dvbc / V_BC) - 1.0) * dt / TAU_BC;
        dvgs = vgs_fold;
        vgs_fold = node_step(vgs_fold,
                             i_fold_target - i_cc + C_F * (K_PG * dpg_l - restore_bc) / ((N_FOLD - K_BC) * dt)
                             + g_cc * vgs_fold,
                             IS2, VT2, NUT2, 1.0, g_cc, C_F / (N_FOLD - K_BC), dt);
        if (vgs_fold < 0.0)
            vgs_fold = 0.0;
        dvgs = vgs_fold - dvgs;
        df = -(dvgs - K_PG * dpg_l + restore_bc) / (N_FOLD - K_BC);
        dvbc = dvbc + K_BC * df + K_PG * dpg_l - restore_bc;
        if (segl_en)
            v_rcc = v_rcc + dvcore * dt - df - v_rcc * dt / (R_CC * CC);
        else
            v_rcc = 0.0;
        // Otherwise CC's plate sits on HOLD, the source of a common-gate copy of
        // MCG2 whose drain is D and whose sink is one bias unit: a fall of VCORE
        // pulls HOLD down through CC, and the copy draws more out of D until CC
        // has discharged.
        if (segl_en || !en) begin
            v_hold = 0.0;
            i_hold = 0.0;
        end else begin
            i_hold = ekv(ekv_vgs(ibias, IS2 * HOLD_RATIO, VT2, NUT2) + v_hold, IS2 * HOLD_RATIO, VT2, NUT2) - ibias;
            v_hold = v_hold - dvcore * dt - i_hold * dt / CC;
        end
        i_fold = ekv(vgs_fold, IS2, VT2, NUT2);

        // mirror diode D, with its RC load to VIN feeding some of I2, and the
        // high-range bleed's return into D
        i_d_target = i_fold - BLEED_D_SHARE * bleed_d - bleed_h - i_lr + i_hold;
        if (i_d_target < 0.0)
            i_d_target = 0.0;
        vsg_d = node_step(vsg_d, i_d_target, ISD, VTD, NUTD, 1.0, 0.0, C_D, dt);
        i_d = ekv(vsg_d, ISD, VTD, NUTD);
        i_lr = (vsg_d - v_lr) / R_LR;
        v_lr = v_lr + i_lr * dt / C_LR;

        // driver input NI, the same node's pole scaled with the diode's gm
        i_ni_target = i_d - BLEED_NI_SHARE * bleed_d;
        if (i_ni_target < 0.0)
            i_ni_target = 0.0;
        i_ni = settle(i_ni, i_ni_target, TAU_NI * ekv_gm(I_NI_FIT, ISD, NUTD) / ekv_gm(i_ni + 1e-9, ISD, NUTD), dt);

        // common-source drivers pull the pass gates
        i_drv_s = seg_s * gain_s * i_ni;
        i_drv_l = seg_l * gain_l * i_ni;
        vsg_s = node_step(vsg_s, i_drv_s, ISP_S, VTP_S, NUTP_S, N_S, 1.0 / RG_S, CG_S, dt);
        dpg_l = vsg_l;
        vsg_l = node_step(vsg_l, i_drv_l, ISP_L, VTP_L, NUTP_L, N_L, 1.0 / RG_L, CG_L, dt);
        dpg_l = dpg_l - vsg_l;

        // pass segments and output node
        i_pass = (ekv(vsg_s, ISP_S, VTP_S, NUTP_S) + ekv(vsg_l, ISP_L, VTP_L, NUTP_L)) * headroom(vin - vcore);
        dvcore = (i_pass - iload - MSINK_RATIO * i1 - vcore / R_DIV) / c_out;
        vcore = vcore + dvcore * dt;
        if (vcore < 0.0) begin
            vcore = 0.0;
            dvcore = 0.0;
        end

        // slow loop: folded-cascode amplifier into C1
        x_ea = vref - DIV_RATIO * vcore;
        if (!en)
            vamp = settle(vamp, 0.0, TAU_VAMP_OFF, dt);
        else begin
            i_ea = (x_ea > 0.0) ? islew_src * $tanh(gm_ea * x_ea / islew_src)
                                : islew_snk * $tanh(gm_ea * x_ea / islew_snk);
            i_ea = i_ea - (vamp - VAMP_FIT) / rout_ea;
            vamp = vamp + i_ea * dt / C_VAMP;
        end
        if (vamp < 0.0)
            vamp = 0.0;
        if (vamp > vin)
            vamp = vin;
    end

endmodule
