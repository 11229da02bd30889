// gs_analog: real-number model of the Guistep analog core (gs_core without
// gs_logic). Each rising boundary clock closes the running step: the
// sampling set takes the amplifier output, the comparators latch, and the
// next-state levels start the next step, whose output settles from the
// previous one toward 2V - D*VREF. The model carries the physical residue, so
// set B takes step 1's output crossed and step 2's DAC select is negated, and
// gs_logic gets the raw comparator levels exactly as from the circuit.

`timescale 1ns/1ps

module gs_analog (
    input  real  vinp,
    input  real  vinn,
    input  real  refp,
    input  real  refn,
    input  real  vcm,     // unused: the model works on differential levels only
    input  logic clks,
    input  logic clkf,
    input  logic rst_n,
    input  logic enf,
    input  logic ens,
    input  logic n_ampa,
    input  logic n_ampb,
    input  logic n_sin,
    input  logic n_arst,
    input  logic n_fin,
    output logic cmph,
    output logic cmpl
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  HISTORY = 4096;

    // Typical values at tt
    // A0 and the settling time constant come from the amplifier's AC run at
    // tt, c_ref from the decoupling in guistep and track_t0_s from the fitted
    // delay of conv_sine. The slew rate, DAC delay, switch resistance and
    // amplifier noise are estimates until the block simulations give them.
    real cs_a       = 0.5e-12;
    real cf_a       = 0.5e-12;
    real cs_b       = 0.5e-12;
    real cf_b       = 0.5e-12;
    real cp_in      = 0.16e-12;   // beta = 0.43 with 0.5 pF + 0.5 pF
    real a0         = 7500.0;
    real tau_s      = 3.0e-9;
    real slew_vps   = 4.0e8;
    real t_dac_s    = 1.5e-9;
    real vos_v      = 0.0;
    real cmp_hi_v   = 0.125;
    real cmp_lo_v   = -0.125;
    real cmp_zero_v = 0.0;
    real track_t0_s = 1.25e-9;
    real track_t1_s = 0.0;
    real track_t2_s = 0.0;
    real ron_in     = 150.0;
    real temp_k     = 300.15;
    real vn_amp_v   = 100.0e-6;   // from .noise: ngspice devices are silent in transient
    real c_ref      = 5.7e-12;    // 3.8 pF across plus two 3.8 pF to ground in series
    real r_ref      = 50.0;
    real vout_max_v = 1.2;        // the outputs at the rails, beyond any in-range residue

    integer seed = 20261223;

    // Parameter file
    function automatic bit set_parameter(input string name, input real value);
        if (name == "cs_a")
            cs_a = value;
        else if (name == "cf_a")
            cf_a = value;
        else if (name == "cs_b")
            cs_b = value;
        else if (name == "cf_b")
            cf_b = value;
        else if (name == "cp_in")
            cp_in = value;
        else if (name == "a0")
            a0 = value;
        else if (name == "tau_s")
            tau_s = value;
        else if (name == "slew_vps")
            slew_vps = value;
        else if (name == "t_dac_s")
            t_dac_s = value;
        else if (name == "vos_v")
            vos_v = value;
        else if (name == "cmp_hi_v")
            cmp_hi_v = value;
        else if (name == "cmp_lo_v")
            cmp_lo_v = value;
        else if (name == "cmp_zero_v")
            cmp_zero_v = value;
        else if (name == "track_t0_s")
            track_t0_s = value;
        else if (name == "track_t1_s")
            track_t1_s = value;
        else if (name == "track_t2_s")
            track_t2_s = value;
        else if (name == "ron_in")
            ron_in = value;
        else if (name == "temp_k")
            temp_k = value;
        else if (name == "vn_amp_v")
            vn_amp_v = value;
        else if (name == "c_ref")
            c_ref = value;
        else if (name == "r_ref")
            r_ref = value;
        else if (name == "vout_max_v")
            vout_max_v = value;
        else
            return 1'b0;
        return 1'b1;
    endfunction

    function automatic real get_parameter(input string name);
        if (name == "cs_a")
            return cs_a;
        else if (name == "cf_a")
            return cf_a;
        else if (name == "cs_b")
            return cs_b;
        else if (name == "cf_b")
            return cf_b;
        else if (name == "cp_in")
            return cp_in;
        else if (name == "a0")
            return a0;
        else if (name == "tau_s")
            return tau_s;
        else if (name == "slew_vps")
            return slew_vps;
        else if (name == "t_dac_s")
            return t_dac_s;
        else if (name == "vos_v")
            return vos_v;
        else if (name == "cmp_hi_v")
            return cmp_hi_v;
        else if (name == "cmp_lo_v")
            return cmp_lo_v;
        else if (name == "cmp_zero_v")
            return cmp_zero_v;
        else if (name == "track_t0_s")
            return track_t0_s;
        else if (name == "track_t1_s")
            return track_t1_s;
        else if (name == "track_t2_s")
            return track_t2_s;
        else if (name == "ron_in")
            return ron_in;
        else if (name == "temp_k")
            return temp_k;
        else if (name == "vn_amp_v")
            return vn_amp_v;
        else if (name == "c_ref")
            return c_ref;
        else if (name == "r_ref")
            return r_ref;
        else if (name == "vout_max_v")
            return vout_max_v;
        $fatal(1, "gs_analog: unknown parameter %s", name);
        return 0.0;
    endfunction

    task automatic read_parameters(input string path);
        integer fd, count, line_number, hash;
        string  line, name, extra;
        real    value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "gs_analog: cannot read parameter file %s", path);
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            line_number++;

            // Comment and blank lines
            hash = -1;
            for (int i = 0; i < line.len(); i++)
                if (hash < 0 && line[i] == "#")
                    hash = i;
            if (hash >= 0)
                line = line.substr(0, hash - 1);
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0)
                continue;

            if (count != 2)
                $fatal(1, "gs_analog: %s line %0d is not `name value`: %s", path, line_number, line);
            if (!set_parameter(name, value))
                $fatal(1, "gs_analog: %s line %0d: unknown parameter %s", path, line_number, name);
        end
        $fclose(fd);
    endtask

    task automatic check_parameters();
        if (cs_a <= 0.0 || cf_a <= 0.0 || cs_b <= 0.0 || cf_b <= 0.0 || cp_in < 0.0)
            $fatal(1, "gs_analog: capacitors must be positive");
        if (a0 <= 0.0 || tau_s <= 0.0 || slew_vps <= 0.0 || t_dac_s < 0.0)
            $fatal(1, "gs_analog: a0, tau_s and slew_vps must be positive, t_dac_s not negative");
        if (cmp_hi_v <= cmp_lo_v)
            $fatal(1, "gs_analog: cmp_hi_v must lie above cmp_lo_v");
        if (cmp_zero_v <= cmp_lo_v || cmp_zero_v >= cmp_hi_v)
            $fatal(1, "gs_analog: cmp_zero_v must lie between cmp_lo_v and cmp_hi_v");
        if (ron_in < 0.0 || temp_k < 0.0 || vn_amp_v < 0.0 || c_ref <= 0.0 || r_ref < 0.0 || vout_max_v <= 0.0)
            $fatal(1, "gs_analog: ron_in, temp_k, vn_amp_v and r_ref must not be negative, c_ref and vout_max_v positive");
    endtask

    initial begin
        string path;
        if ($value$plusargs("gs_params=%s", path))
            read_parameters(path);
        check_parameters();
        void'($value$plusargs("gs_seed=%d", seed));
    end

    // Seconds and noise
    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real ktc_noise(input real c_side);
        return $sqrt(2.0 * BOLTZMANN * temp_k / c_side) * gauss();
    endfunction

    // Input history
    // Each change of the differential input is kept with its time, so the
    // sampling instant can look back by the tracking delay.
    real    history_t [HISTORY];
    real    history_v [HISTORY];
    integer history_n = 0;

    always @(vinp or vinn) begin
        history_t[history_n % HISTORY] = now_s();
        history_v[history_n % HISTORY] = vinp - vinn;
        history_n++;
    end

    function automatic real input_at(input real t);
        integer oldest;
        oldest = (history_n > HISTORY) ? history_n - HISTORY : 0;
        for (int i = history_n - 1; i >= oldest; i--)
            if (history_t[i % HISTORY] <= t)
                return history_v[i % HISTORY];
        return (history_n > 0) ? history_v[oldest % HISTORY] : vinp - vinn;
    endfunction

    // Reference droop
    // Each DAC connection draws its charge from c_ref at once; the two
    // reference sources (r_ref each) restore it in series.
    real droop_v = 0.0;
    real droop_t = 0.0;

    function automatic real droop_at(input real t);
        if (r_ref == 0.0 || t <= droop_t)
            return (r_ref == 0.0) ? 0.0 : droop_v;
        return droop_v * $exp(-(t - droop_t) / (2.0 * r_ref * c_ref));
    endfunction

    function automatic real vref_at(input real t);
        return (refp - refn) - droop_at(t);
    endfunction

    // Phase state, as gs_phase's state flops hold it
    logic st_ampa, st_ampb, st_sin, st_arst, st_fin;
    logic step1, step2;

    // Set charges as differential voltages, physical sign
    real q_a, q_b;
    real track_start_t, track_start_q;

    // The running step
    logic amplifying;
    real  step_t, step_v0, step_q, step_cs, step_cf;
    integer step_d;

    function automatic real settled_target(input real t);
        real den, target;
        den = step_cf + (step_cs + step_cf + cp_in) / a0;
        target = ((step_cs + step_cf) * step_q - step_cs * step_d * vref_at(t)
                  + (step_cs + step_cf + cp_in) * vos_v) / den;
        return (target > vout_max_v) ? vout_max_v : ((target < -vout_max_v) ? -vout_max_v : target);
    endfunction

    // Slewing at slew_vps until the remaining error is slew_vps*tau_s, then
    // the closed-loop exponential, so the two meet with equal slopes.
    function automatic real output_at(input real t);
        real target, swing, elapsed, slewing;
        if (!amplifying)
            return 0.0;
        elapsed = t - step_t;
        if (elapsed <= 0.0)
            return step_v0;
        target = settled_target(t);
        swing = target - step_v0;
        if ((swing < 0.0 ? -swing : swing) <= slew_vps * tau_s)
            return target - swing * $exp(-elapsed / tau_s);
        slewing = (swing < 0.0 ? -swing : swing) / slew_vps - tau_s;
        if (elapsed < slewing)
            return step_v0 + (swing < 0.0 ? -slew_vps : slew_vps) * elapsed;
        return target - (swing < 0.0 ? -slew_vps : slew_vps) * tau_s * $exp(-(elapsed - slewing) / tau_s);
    endfunction

    // Tracking of set A
    // The level-dependent delay of the input switches, after the acquisition
    // from the charge set A held when tracking began.
    function automatic real tracked_input(input real t);
        real delay, tau, value;
        delay = track_t0_s + track_t1_s * input_at(t) + track_t2_s * input_at(t) ** 2;
        if (delay < 0.0)
            delay = 0.0;
        value = input_at(t - delay);
        tau = ron_in * (cs_a + cf_a);
        if (tau > 0.0 && (t - track_start_t) < 50.0 * tau)
            value += (track_start_q - input_at(track_start_t)) * $exp(-(t - track_start_t) / tau);
        return value;
    endfunction

    task automatic enter_reset(input logic sampling);
        amplifying = 1'b0;
        if (sampling) begin
            track_start_t = now_s();
            track_start_q = q_a;
            q_b = 0.0;
        end
    endtask

    task automatic start_step(input real t, input real v_start, input logic on_b, input integer decision);
        real charge;
        amplifying = 1'b1;
        step_t  = t + t_dac_s;
        step_v0 = v_start;
        step_q  = on_b ? q_b : q_a;
        step_cs = on_b ? cs_b : cs_a;
        step_cf = on_b ? cf_b : cf_a;
        step_d  = decision;

        if (decision != 0) begin
            charge = step_cs * ((refp - refn) - decision * step_q) / 2.0;
            droop_v = droop_at(step_t) + charge / c_ref;
            droop_t = step_t;
        end
    endtask

    // Boundary clock
    wire bclk = (clkf & enf) | (clks & ens);

    initial begin
        {st_ampa, st_ampb, st_fin} = 3'b000;
        {st_sin, st_arst} = 2'b11;
        {step1, step2} = 2'b00;
        q_a = 0.0;
        q_b = 0.0;
        cmph = 1'b0;
        cmpl = 1'b1;
        enter_reset(1'b1);
    end

    always @(negedge rst_n) begin
        {st_ampa, st_ampb, st_fin} = 3'b000;
        {st_sin, st_arst} = 2'b11;
        {step1, step2} = 2'b00;
        enter_reset(1'b1);
    end

    task automatic close_step(input real t);
        real v_end, v_seen, v_compare, threshold_hi, threshold_lo;
        integer raw;

        // End of the running step
        v_end = output_at(t);
        v_seen = v_end + (amplifying ? vn_amp_v * gauss() : 0.0);
        v_compare = v_seen;
        if (st_sin) begin
            v_compare = tracked_input(t);
            q_a = v_compare + ktc_noise(cs_a + cf_a);
        end else if (st_ampa && !st_fin) begin
            q_b = (step1 ? -v_seen : v_seen) + ktc_noise(cs_b + cf_b);
        end else if (st_ampb) begin
            q_a = v_seen + ktc_noise(cs_a + cf_a);
        end

        // Comparators
        // Thresholds on the REFP-REFN ladder taps, each keeping its offset
        // from the nominal VREF/4. The final comparison is the third
        // comparator's, with both threshold gates on the mid tap, so its
        // trip does not follow VREF.
        threshold_hi = st_fin ? cmp_zero_v : (refp - refn) / 4.0 + (cmp_hi_v - 0.125);
        threshold_lo = -(refp - refn) / 4.0 + (cmp_lo_v + 0.125);
        cmph = v_compare > threshold_hi;
        cmpl = v_compare > threshold_lo;
        raw = cmph ? 1 : (cmpl ? 0 : -1);

        // Next step
        step2 = step1;
        step1 = st_sin;
        {st_ampa, st_ampb, st_sin, st_arst, st_fin} = {n_ampa, n_ampb, n_sin, n_arst, n_fin};
        if (st_arst || !(st_ampa || st_ampb))
            enter_reset(st_sin);
        else if (st_ampa)
            start_step(t, v_end, 1'b0, raw);
        else
            start_step(t, v_end, 1'b1, step2 ? -raw : raw);
    endtask

    // The state flops ignore the boundary clock while RST_N holds them. An
    // unknown level at a boundary gives unknown comparator levels, so the
    // logic carries it into DOUT instead of a silent decision. The test is a
    // reduction XOR because $isunknown of a concatenation returns 1 for known
    // bits in Icarus 13.
    always @(posedge bclk) begin
        if (rst_n === 1'b1 && bclk === 1'b1) begin
            if ((^{n_ampa, n_ampb, n_sin, n_arst, n_fin, st_ampa, st_ampb, st_sin, st_arst, st_fin}) === 1'bx) begin
                {cmph, cmpl} = 2'bxx;
                {st_ampa, st_ampb, st_sin, st_arst, st_fin} = {n_ampa, n_ampb, n_sin, n_arst, n_fin};
                enter_reset(1'b0);
            end else
                close_step(now_s());
        end
    end

endmodule
