// sahel-peak channel model

`include "constants.vams"
`include "disciplines.vams"

// Control inputs as smooth levels from 0 to 1, switching at half supply
// OpenVAF folds k*(c + c*x) to x when k*c is 1, which drops the constant of
// 2.0*(0.5 + 0.5*tanh(...)), so the level is written as a product.
`define LEVEL(node) (0.5*(1.0 + tanh((V(node, vss) - 0.5*V(vdd, vss))/vlogic)))

// Softplus, written so that it never overflows
`define SOFTPLUS(x) (max((x), 0.0) + ln(1.0 + exp(-abs(x))))


// Peak detector core and peak comparator
module sahel_peak_model(in, vth, rst, samp, arm, wr, hold, rd, pdout, pk, vdd, vss);
    inout in, vth, rst, samp, arm, wr, hold, rd, pdout, pk, vdd, vss;
    electrical in, vth, rst, samp, arm, wr, hold, rd, pdout, pk, vdd, vss;
    electrical h, outa, g, z, trip;

    // Defaults are the fits of the model bench at tt on the schematic.

    // charging device M1, I = m1_i0 * softplus((Vsg - m1_vt)/m1_vs)^m1_k
    parameter real m1_i0 = 943e-9 from (0:inf);
    parameter real m1_vt = 0.949;
    parameter real m1_vs = 0.0746 from (0:inf);
    parameter real m1_k = 1.652 from [1:3];

    // most that the charging path passes, path_i0 * softplus((VDD - H - path_vt)/path_vs)^2
    parameter real path_i0 = 10e-3 from (0:inf);
    parameter real path_vt = 1.533;
    parameter real path_vs = 0.158 from (0:inf);

    // op-amp: transconductance, output current limit, gain and offset
    parameter real oa_gm = 310e-6 from (0:inf);
    parameter real oa_imax = 40e-6 from (0:inf);
    parameter real oa_gain = 1000 from (1:inf);
    parameter real oa_vos = -1.47e-3;
    parameter real c_outa = 60e-15 from (0:inf);

    // gate node, compensation and its clamp
    parameter real c_gate = 60e-15 from (0:inf);
    parameter real r_comp = 200e3 from (0:inf);
    parameter real c_comp = 1.2e-12 from (0:inf);
    parameter real clamp_i = 10e-9 from (0:inf);
    parameter real clamp_g = 100e-6 from (0:inf);

    // hold node and switches
    parameter real c_hold = 2.048e-12 from (0:inf);
    parameter real hold_leak = 2.10e-12;
    parameter real shift_0 = 0.650e-3;
    parameter real shift_1 = 3.41e-3;
    parameter real r_reset = 20e3 from (0:inf);
    parameter real r_gate = 3e3 from (0:inf);
    parameter real r_pullup = 5e3 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);

    // peak comparator: replica current, width and delay
    parameter real pk_irep = 70.7e-9 from (0:inf);
    parameter real pk_width = 10e-3 from (0:inf);
    parameter real pk_tau = 2e-9 from (0:inf);
    parameter real r_pk = 500 from (0:inf);

    parameter real vlogic = 0.05 from (0:inf);

    real supply, on_rst, on_samp, on_arm, on_wr, on_hold, on_rd;
    real vsg_gate, i_m1, i_md, i_path, i_charge, vsg_clamp, vsg_trip, level;
    real inn, vd, i_oa, rail, clamp, shift, target;

    analog begin
        supply = V(vdd, vss);
        on_rst = `LEVEL(rst);
        on_samp = `LEVEL(samp);
        on_arm = `LEVEL(arm);
        on_wr = `LEVEL(wr);
        on_hold = `LEVEL(hold);
        on_rd = `LEVEL(rd);

        // one-way conductance of M1, its diode copy MD (twice M1), and the
        // charging path, which runs out of headroom as H rises
        vsg_gate = V(vdd, g);
        i_m1 = m1_i0*pow(`SOFTPLUS((vsg_gate - m1_vt)/m1_vs), m1_k);
        i_md = 2.0*i_m1;
        i_path = path_i0*pow(`SOFTPLUS((V(vdd, h) - path_vt)/path_vs), 2);
        i_charge = i_m1*i_path/pow(pow(i_m1, 4) + pow(i_path, 4) + 1e-120, 0.25);

        // gate drives of M1 at the clamp and replica currents
        level = pow(clamp_i/m1_i0, 1.0/m1_k);
        vsg_clamp = m1_vt + m1_vs*ln(exp(level) - 1.0);
        level = pow(pk_irep/m1_i0, 1.0/m1_k);
        vsg_trip = m1_vt + m1_vs*ln(exp(level) - 1.0);

        // op-amp: IN on the inverting input in write, OUTA in hold and read
        // The step from write to read phase enters as an input offset in hold,
        // so that OUTA = H + shift. A charge step on H, ddt of LEVEL(hold), cost
        // thousands of time points at every rising edge of HOLD.
        shift = shift_0 + shift_1*(V(h, vss) - 0.5);
        inn = on_wr*V(in, vss) + (1.0 - on_wr)*V(outa, vss);
        vd = V(h, vss) + on_hold*shift - inn - oa_vos;
        i_oa = oa_imax*tanh((oa_gm*vd - oa_gm/oa_gain*(V(outa, vss) - 0.5*supply))/oa_imax);
        rail = 1e-3*0.01*(`SOFTPLUS((V(outa, vss) - supply + 0.05)/0.01) - `SOFTPLUS((0.05 - V(outa, vss))/0.01));
        I(outa, vss) <+ -i_oa + rail + ddt(c_outa*V(outa, vss));

        // gate node: S_g in arm, pull-up outside arm, MD, gate capacitance
        I(outa, g) <+ on_arm*V(outa, g)/r_gate;
        I(vdd, g) <+ (1.0 - on_arm)*V(vdd, g)/r_pullup + i_md;
        I(g, vdd) <+ ddt(c_gate*V(g, vdd));

        // compensation from G to VDD, clamped near M1's threshold
        I(g, z) <+ V(g, z)/r_comp;
        I(z, vdd) <+ ddt(c_comp*V(z, vdd));
        clamp = clamp_g*0.02*`SOFTPLUS((V(z, vss) - supply + vsg_clamp)/0.02);
        I(z, vss) <+ clamp;

        // hold node: M1 through S_h, S_r to VTH, leakage in hold
        I(h, vss) <+ ddt(c_hold*V(h, vss)) - on_samp*i_charge;
        I(h, vth) <+ on_rst*V(h, vth)/r_reset;
        I(h, vss) <+ on_hold*hold_leak;

        // read output through S_out
        I(outa, pdout) <+ on_rd*V(outa, pdout)/r_out;
        I(pdout, vss) <+ 1e-12*V(pdout, vss);

        // peak comparator: PK high while M1 carries less than the replica
        target = 0.5*supply*(1.0 + tanh((V(outa, vss) - supply + vsg_trip)/pk_width));
        I(trip, vss) <+ V(trip, vss) - target + ddt(pk_tau*V(trip, vss));
        I(pk, vss) <+ (V(pk, vss) - V(trip, vss))/r_pk;
    end
endmodule


// Ramp, its reference and the calibration comparator
module sahel_ramp_model(trim0, trim1, trim2, trim3, trim4, half, run, rst, vref, tacout, cmp, vdd, vss);
    inout trim0, trim1, trim2, trim3, trim4, half, run, rst, vref, tacout, cmp, vdd, vss;
    electrical trim0, trim1, trim2, trim3, trim4, half, run, rst, vref, tacout, cmp, vdd, vss;

    // ramp current: fixed part, one trim LSB and the half-LSB cell
    parameter real ramp_fixed = 772.6e-9 from (0:inf);
    parameter real ramp_lsb = 15.12e-9 from (0:inf);
    parameter real ramp_half = 7.69e-9 from [0:inf);
    parameter real scale = 1 from (0:inf);
    parameter real c_ramp = 2e-12 from (0:inf);
    parameter real ramp_top = 1.5 from (0:inf);
    parameter real r_reset = 1e3 from (0:inf);

    // cal comparator
    parameter real cmp_offset = 0;
    parameter real cmp_width = 0.2e-3 from (0:inf);
    parameter real r_cmp = 500 from (0:inf);

    parameter real vlogic = 0.05 from (0:inf);

    real supply, code, current, target;

    analog begin
        supply = V(vdd, vss);

        // trim code and ramp current, cut off as the mirror runs out of headroom
        code = `LEVEL(trim0) + 2.0*`LEVEL(trim1) + 4.0*`LEVEL(trim2) + 8.0*`LEVEL(trim3) + 16.0*`LEVEL(trim4);
        current = scale*(ramp_fixed + ramp_lsb*code + ramp_half*`LEVEL(half));
        current = current*`LEVEL(run)*0.5*(1.0 + tanh((ramp_top - V(tacout, vss))/0.05));

        // ramp capacitor and reset switch
        I(vss, tacout) <+ current;
        I(tacout, vss) <+ ddt(c_ramp*V(tacout, vss)) + `LEVEL(rst)*V(tacout, vss)/r_reset;

        // CMP high while the ramp is above VREF
        target = 0.5*supply*(1.0 + tanh((V(tacout, vref) - cmp_offset)/cmp_width));
        I(cmp, vss) <+ (V(cmp, vss) - target)/r_cmp;
    end
endmodule


// Models of the logic bench

// Smooth levels, written as 0.5*(1 + tanh)
// OpenVAF evaluates k*(c + c*x) as x when k*c is 1, dropping the constant,
// so 2.0*(0.5 + 0.5*x) comes out as x. This form doubles correctly.
`define LEVEL_AT(node, share) (0.5*(1.0 + tanh((V(node, vss) - (share)*V(vdd, vss))/vlogic)))
`define STATE(node) (0.5*(1.0 + tanh((V(node, vss) - 0.5)/0.05)))


// Phase control of the channel, as chan_ctrl
module chan_ctrl_model(pk, rreq, armed, cal, cal_run, cal_rst, rst, samp, arm, wr, hold, rd, run, trst,
                       found, read, vdd, vss);
    inout pk, rreq, armed, cal, cal_run, cal_rst, rst, samp, arm, wr, hold, rd, run, trst, found, read, vdd, vss;
    electrical pk, rreq, armed, cal, cal_run, cal_rst, rst, samp, arm, wr, hold, rd, run, trst, found, read, vdd, vss;
    electrical enable, found_primed, found_state, read_primed, read_state, step1, step2, step3;

    // enable step after ARMED and each step of the switch order
    parameter real t_enable = 2.5e-9 from (0:inf);
    parameter real t_step = 2.5e-9 from (0:inf);

    // set and clear time of a flip-flop stage, and its keeper
    parameter real t_latch = 0.2e-9 from (0:inf);
    parameter real t_keep = 10e-9 from (0:inf);

    parameter real r_drive = 500 from (0:inf);
    parameter real vlogic = 0.05 from (0:inf);

    real supply, on_armed, on_cal, on_cal_run, on_cal_rst, on_enable;
    real pk_low, pk_high, rreq_low, rreq_high;
    real on_found, on_read, on_step1, on_step2, on_step3;
    real set, clear, gate;

    analog begin
        supply = V(vdd, vss);
        on_armed = `LEVEL(armed);
        on_cal = `LEVEL(cal);
        on_cal_run = `LEVEL(cal_run);
        on_cal_rst = `LEVEL(cal_rst);

        // clock inputs with separate low and high thresholds
        // A flip-flop becomes two level latches, a primer set while its clock is
        // low and the output set from the primer while the clock is high. The
        // thresholds keep the two from being open together on a slow edge, which
        // would let the primer race through.
        pk_low = 1.0 - `LEVEL_AT(pk, 0.3);
        pk_high = `LEVEL_AT(pk, 0.7);
        rreq_low = 1.0 - `LEVEL_AT(rreq, 0.3);
        rreq_high = `LEVEL_AT(rreq, 0.7);

        // release of FOUND a short step after ARMED
        I(enable, vss) <+ (V(enable, vss) - on_armed)*1e-3 + ddt(1e-3*t_enable*V(enable, vss));
        on_enable = `STATE(enable);

        // FOUND on a rising PK while enabled
        on_found = `STATE(found_state);
        set = on_enable*pk_low;
        clear = 1.0 - on_enable;
        I(found_primed, vss) <+ ddt(1e-3*t_latch*V(found_primed, vss))
            + 1e-3*(set*(1.0 - clear)*(V(found_primed, vss) - 1.0) + clear*V(found_primed, vss))
            + 1e-3*t_latch/t_keep*(V(found_primed, vss) - `STATE(found_primed));
        set = on_enable*`STATE(found_primed)*pk_high;
        I(found_state, vss) <+ ddt(1e-3*t_latch*V(found_state, vss))
            + 1e-3*(set*(1.0 - clear)*(V(found_state, vss) - 1.0) + clear*V(found_state, vss))
            + 1e-3*t_latch/t_keep*(V(found_state, vss) - on_found);

        // READ on a rising RREQ while FOUND is high, cleared with FOUND
        on_read = `STATE(read_state);
        set = on_found*rreq_low;
        clear = 1.0 - on_found;
        I(read_primed, vss) <+ ddt(1e-3*t_latch*V(read_primed, vss))
            + 1e-3*(set*(1.0 - clear)*(V(read_primed, vss) - 1.0) + clear*V(read_primed, vss))
            + 1e-3*t_latch/t_keep*(V(read_primed, vss) - `STATE(read_primed));
        set = on_found*`STATE(read_primed)*rreq_high;
        I(read_state, vss) <+ ddt(1e-3*t_latch*V(read_state, vss))
            + 1e-3*(set*(1.0 - clear)*(V(read_state, vss) - 1.0) + clear*V(read_state, vss))
            + 1e-3*t_latch/t_keep*(V(read_state, vss) - on_read);

        // switch order at FOUND, one step after another
        I(step1, vss) <+ (V(step1, vss) - on_found)*1e-3 + ddt(1e-3*t_step*V(step1, vss));
        on_step1 = `STATE(step1);
        I(step2, vss) <+ (V(step2, vss) - on_step1)*1e-3 + ddt(1e-3*t_step*V(step2, vss));
        on_step2 = `STATE(step2);
        I(step3, vss) <+ (V(step3, vss) - on_step2)*1e-3 + ddt(1e-3*t_step*V(step3, vss));
        on_step3 = `STATE(step3);

        // phase switches
        I(rst, vss) <+ (V(rst, vss) - supply*(1.0 - on_armed))/r_drive;
        I(samp, vss) <+ (V(samp, vss) - supply*(1.0 - on_found))/r_drive;
        I(arm, vss) <+ (V(arm, vss) - supply*on_armed*(1.0 - on_step1))/r_drive;
        I(wr, vss) <+ (V(wr, vss) - supply*(1.0 - on_step2)*(1.0 - on_step3))/r_drive;
        I(hold, vss) <+ (V(hold, vss) - supply*on_step2*on_step3)/r_drive;
        I(rd, vss) <+ (V(rd, vss) - supply*on_read)/r_drive;

        // ramp start and stop, merged with the calibration's controls
        gate = on_found*(1.0 - on_read);
        I(run, vss) <+ (V(run, vss) - supply*(gate + on_cal_run - gate*on_cal_run))/r_drive;
        gate = (1.0 - on_cal)*(1.0 - on_found);
        I(trst, vss) <+ (V(trst, vss) - supply*(gate + on_cal_rst - gate*on_cal_rst))/r_drive;

        // outputs to the logic
        I(found, vss) <+ (V(found, vss) - supply*on_found)/r_drive;
        I(read, vss) <+ (V(read, vss) - supply*on_read)/r_drive;
    end
endmodule
