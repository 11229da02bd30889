// logic_tb: gs_logic converting through the real-number model, three copies side by side.

`timescale 1ns/1ps

module logic_tb;

    localparam real VCM  = 0.6;
    localparam real VREF = 0.5;
    localparam real LSB  = VREF / 512.0;
    localparam real TF   = 15.625;
    localparam real TS   = 500.0;
    localparam real T0   = 300.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  MOST = 1024;    // conversions a run can hold

    // Copies: ideal devices, the model's parameters in use, and the same
    // with comparator and amplifier offsets that flip decisions
    localparam int COPIES = 3;
    string copy_name [COPIES] = '{"ideal", "typical", "offsets"};

    real vinp = VCM, vinn = VCM, refp = VCM + VREF / 2.0, refn = VCM - VREF / 2.0, vcm = VCM;
    logic clks = 1'b0, clkf = 1'b0, rst_n;
    wire [9:0] dout_0, dout_1, dout_2;
    wire       done_0, done_1, done_2;

    guistep_model ideal (.VINP(vinp), .VINN(vinn), .REFP(refp), .REFN(refn), .VCM(vcm), .CLKS(clks),
                         .CLKF(clkf), .RST_N(rst_n), .DOUT(dout_0), .DONE(done_0));
    guistep_model typical (.VINP(vinp), .VINN(vinn), .REFP(refp), .REFN(refn), .VCM(vcm), .CLKS(clks),
                           .CLKF(clkf), .RST_N(rst_n), .DOUT(dout_1), .DONE(done_1));
    guistep_model offsets (.VINP(vinp), .VINN(vinn), .REFP(refp), .REFN(refn), .VCM(vcm), .CLKS(clks),
                           .CLKF(clkf), .RST_N(rst_n), .DOUT(dout_2), .DONE(done_2));

    integer failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %.3f ns: %s", $realtime, what);
    endtask

    function automatic real model_real(input int copy, input string name);
        case (copy)
            0:       return ideal.u_analog.get_parameter(name);
            1:       return typical.u_analog.get_parameter(name);
            default: return offsets.u_analog.get_parameter(name);
        endcase
    endfunction

    // Parameters of the copies
    // Set after the models have read their parameter file at time 0.
    initial begin
        #0.5;
        void'(ideal.u_analog.set_parameter("cs_a", 0.5e-12));
        void'(ideal.u_analog.set_parameter("cf_a", 0.5e-12));
        void'(ideal.u_analog.set_parameter("cs_b", 0.5e-12));
        void'(ideal.u_analog.set_parameter("cf_b", 0.5e-12));
        void'(ideal.u_analog.set_parameter("cp_in", 0.0));
        void'(ideal.u_analog.set_parameter("a0", 1.0e15));
        void'(ideal.u_analog.set_parameter("tau_s", 1.0e-15));
        void'(ideal.u_analog.set_parameter("slew_vps", 1.0e15));
        void'(ideal.u_analog.set_parameter("t_dac_s", 0.0));
        void'(ideal.u_analog.set_parameter("vos_v", 0.0));
        void'(ideal.u_analog.set_parameter("cmp_hi_v", VREF / 4.0));
        void'(ideal.u_analog.set_parameter("cmp_lo_v", -VREF / 4.0));
        void'(ideal.u_analog.set_parameter("cmp_zero_v", 0.0));
        void'(ideal.u_analog.set_parameter("track_t0_s", 0.0));
        void'(ideal.u_analog.set_parameter("track_t1_s", 0.0));
        void'(ideal.u_analog.set_parameter("track_t2_s", 0.0));
        void'(ideal.u_analog.set_parameter("ron_in", 0.0));
        void'(ideal.u_analog.set_parameter("temp_k", 0.0));
        void'(ideal.u_analog.set_parameter("vn_amp_v", 0.0));
        void'(ideal.u_analog.set_parameter("r_ref", 0.0));

        void'(offsets.u_analog.set_parameter("cmp_hi_v", model_real(1, "cmp_hi_v") + 0.060));
        void'(offsets.u_analog.set_parameter("cmp_lo_v", model_real(1, "cmp_lo_v") - 0.050));
        void'(offsets.u_analog.set_parameter("cmp_zero_v", model_real(1, "cmp_zero_v") + 0.040));
        void'(offsets.u_analog.set_parameter("vos_v", model_real(1, "vos_v") + 2.0e-3));
        offsets.u_analog.seed = typical.u_analog.seed + 1;

        ideal.u_analog.check_parameters();
        offsets.u_analog.check_parameters();
        for (int c = 0; c < COPIES; c++)
            if (model_real(c, "cmp_hi_v") - VREF / 4.0 >= VREF / 4.0 || model_real(c, "cmp_hi_v") - VREF / 4.0 <= -VREF / 4.0
                || model_real(c, "cmp_lo_v") + VREF / 4.0 >= VREF / 4.0 || model_real(c, "cmp_lo_v") + VREF / 4.0 <= -VREF / 4.0)
                fail($sformatf("%s: comparator offsets beyond the redundancy's VREF/4", copy_name[c]));
    end

    // Error bound
    // Worst case of each step's error at its output, referred to the input
    // by 2^k, plus six sigma of the noise. The amplifier offset is taken
    // once, at the last residue: with the residue's polarity reversed after
    // step 1, every later step's offset cancels the doubled one before it.
    function automatic real settling_error(input real swing, input real t, input real slew, input real tau);
        real slewing;
        if (t <= 0.0)
            return swing;
        if (swing <= slew * tau)
            return swing * $exp(-t / tau);
        slewing = swing / slew - tau;
        if (t < slewing)
            return swing - slew * t;
        return slew * tau * $exp(-(t - slewing) / tau);
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    real step_cycles [9] = '{4.0, 4.0, 4.0, 4.0, 3.0, 3.0, 2.0, 2.0, 1.0};

    function automatic real noise_sigma(input int copy);
        real cs, cf, variance;
        variance = 2.0 * BOLTZMANN * model_real(copy, "temp_k") / (model_real(copy, "cs_a") + model_real(copy, "cf_a"));
        for (int k = 1; k <= 9; k++) begin
            cs = model_real(copy, (k % 2) ? "cs_b" : "cs_a");
            cf = model_real(copy, (k % 2) ? "cf_b" : "cf_a");
            variance += (model_real(copy, "vn_amp_v") ** 2 + 2.0 * BOLTZMANN * model_real(copy, "temp_k") / (cs + cf))
                        / (4.0 ** k);
        end
        return $sqrt(variance);
    endfunction

    function automatic real error_bound(input int copy);
        real cs, cf, cp, den, gain, dac, step_time, tau_ref, sum, e;
        sum = 0.0;
        tau_ref = 2.0 * model_real(copy, "r_ref") * model_real(copy, "c_ref");
        for (int k = 1; k <= 9; k++) begin
            cs = model_real(copy, (k % 2) ? "cs_a" : "cs_b");
            cf = model_real(copy, (k % 2) ? "cf_a" : "cf_b");
            cp = model_real(copy, "cp_in");
            den = cf + (cs + cf + cp) / model_real(copy, "a0");
            gain = (cs + cf) / den;
            dac = cs / den;
            step_time = (step_cycles[k - 1] * TF - 1.0) * 1.0e-9 - model_real(copy, "t_dac_s");

            e = magnitude(gain - 2.0) * VREF + magnitude(dac - 1.0) * VREF;
            e += settling_error(2.0 * VREF, step_time, model_real(copy, "slew_vps"), model_real(copy, "tau_s"));
            if (tau_ref > 0.0)
                e += 2.0 * dac * (cs * VREF / model_real(copy, "c_ref")) * $exp(-step_time / tau_ref);
            sum += e / (2.0 ** k);
            if (k == 9)
                sum += magnitude(model_real(copy, "vos_v") * (cs + cf + cp) / den) / 512.0;
        end

        // final comparison against its own comparator's trip
        sum += magnitude(model_real(copy, "cmp_zero_v")) / 512.0;

        // acquisition of the input from a full-scale residue
        tau_ref = model_real(copy, "ron_in") * (model_real(copy, "cs_a") + model_real(copy, "cf_a"));
        if (tau_ref > 0.0)
            sum += 2.0 * VREF * $exp(-(4.0 * TF - 2.0) * 1.0e-9 / tau_ref);

        return sum + 6.0 * noise_sigma(copy);
    endfunction

    function automatic integer ideal_code(input real vd);
        real x;
        x = 512.0 * (1.0 + vd / VREF);
        if (x < 0.0)
            return 0;
        if (x >= 1023.0)
            return 1023;
        return $rtoi(x);
    endfunction

    // Levels
    // Inputs that put the residue of step k at a comparator threshold, found
    // backward through the ideal recurrence along three decision paths, each
    // converted at the threshold and 2 mV of residue either side.
    function automatic integer decision(input real v);
        return (v > VREF / 4.0) ? 1 : ((v > -VREF / 4.0) ? 0 : -1);
    endfunction

    function automatic real threshold_level(input int k, input real residue, input int path);
        integer order [3];
        real v, candidate;
        case (path)
            0:       order = '{0, 1, -1};
            1:       order = '{1, -1, 0};
            default: order = '{-1, 1, 0};
        endcase
        v = residue;
        for (int j = k - 1; j >= 1; j--)
            for (int i = 0; i < 3; i++) begin
                candidate = (v + order[i] * VREF) / 2.0;
                if (decision(candidate) == order[i]) begin
                    v = candidate;
                    break;
                end
            end
        return v;
    endfunction

    real levels [$];

    initial begin
        levels.push_back(0.3);
        levels.push_back(-0.0001);
        levels.push_back(0.0);
        for (int side = -1; side <= 1; side += 2) begin
            levels.push_back(side * 0.5);
            levels.push_back(side * 0.4995);
            levels.push_back(side * 0.49999);
            levels.push_back(side * 0.6);
            levels.push_back(side * 1.0);
        end
        for (int k = 1; k <= 10; k++)
            for (int sign = -1; sign <= 1; sign += 2)
                for (int path = 0; path < 3; path++)
                    for (int beside = -1; beside <= 1; beside++)
                        if (k <= 9 || sign == 1)
                            levels.push_back(threshold_level(k, (k <= 9) ? sign * VREF / 4.0 : 0.0, path)
                                             + beside * 2.0e-3 / (2.0 ** (k - 1)));
    end

    // Schedule
    // Every level is converted with CLKF leading CLKS by 1 ns, then again
    // lagging by 1 ns; one conversion of each pass is cut by a reset.
    integer passes = 2;
    integer total;
    integer reset_at [2];
    real    skew = -1.0;

    function automatic real edge_time(input integer n);
        return T0 + n * TS;
    endfunction

    function automatic real level_of(input integer n);
        return levels[n % levels.size()];
    endfunction

    initial begin
        #0.1;
        total = passes * levels.size();
        if (total > MOST)
            $fatal(1, "logic_tb: %0d conversions, more than %0d", total, MOST);
        // each after a conversion whose code is not 0, so a DOUT that keeps
        // its code through reset shows; each level is still converted once
        reset_at[0] = 1;
        reset_at[1] = levels.size() + 3;
    end

    initial begin
        #(T0);
        forever begin
            clks = 1'b1;
            #(TS / 2.0) clks = 1'b0;
            #(TS / 2.0);
        end
    end

    initial begin
        integer m;
        m = 0;
        forever begin
            #(T0 - 8 * TF + m * TF + skew - $realtime) clkf = 1'b1;
            #(TF / 2.0) clkf = 1'b0;
            m++;
        end
    end

    initial begin
        #1;
        #(edge_time(levels.size()) - 2.5 * TF - $realtime) skew = 1.0;
    end

    // Input, from 10 ns after the previous sampling edge
    initial begin
        #1;
        for (int n = 0; n < total; n++) begin
            if (edge_time(n - 1) + 10.0 > $realtime)
                #(edge_time(n - 1) + 10.0 - $realtime);
            vinp = VCM + level_of(n) / 2.0;
            vinn = VCM - level_of(n) / 2.0;
        end
    end

    // Resets: at power-up, and in the middle of step 3 of two conversions
    task automatic check_reset_state();
        #1;
        for (int c = 0; c < COPIES; c++)
            if ({code_of(c), done_of(c)} !== 11'd0)
                fail($sformatf("%s: DOUT %b DONE %b, not 0, 1 ns into reset", copy_name[c], code_of(c), done_of(c)));
    endtask

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        check_reset_state();
        #(T0 / 2.0) rst_n = 1'b1;
        for (int r = 0; r < 2; r++) begin
            #(edge_time(reset_at[r]) + 10.0 * TF + 3.0 - $realtime) rst_n = 1'b0;
            check_reset_state();
            #39 rst_n = 1'b1;
        end
    end

    // Codes
    function automatic logic [9:0] code_of(input int copy);
        case (copy)
            0:       return dout_0;
            1:       return dout_1;
            default: return dout_2;
        endcase
    endfunction

    function automatic logic done_of(input int copy);
        case (copy)
            0:       return done_0;
            1:       return done_1;
            default: return done_2;
        endcase
    endfunction

    real    bound [COPIES];
    real    sigma [COPIES];
    integer worst [COPIES] = '{0, 0, 0};
    integer codes_checked = 0;
    bit     seen [COPIES * MOST];
    real    done_rise [COPIES] = '{-1.0, -1.0, -1.0};

    task automatic take_code(input int copy);
        integer n, code, low, high, error;
        real vd;
        n = $rtoi(($realtime - T0) / TS);
        if (n < 0 || n >= total) begin
            fail($sformatf("%s: DONE outside any conversion", copy_name[copy]));
            return;
        end
        if (n == reset_at[0] || n == reset_at[1]) begin
            fail($sformatf("%s: conversion %0d gave a code although a reset cut it", copy_name[copy], n));
            return;
        end
        if (seen[copy * MOST + n]) begin
            fail($sformatf("%s: conversion %0d gave a second DONE", copy_name[copy], n));
            return;
        end
        seen[copy * MOST + n] = 1'b1;
        if ((^code_of(copy)) === 1'bx) begin
            fail($sformatf("%s: conversion %0d of %.6f V gave DOUT %b", copy_name[copy], n, level_of(n), code_of(copy)));
            return;
        end

        vd = level_of(n);
        code = code_of(copy);
        low = ideal_code(vd - bound[copy]);
        high = ideal_code(vd + bound[copy]);
        error = code - ideal_code(vd);
        if ((error < 0 ? -error : error) > worst[copy])
            worst[copy] = (error < 0) ? -error : error;
        codes_checked++;
        if (code < low || code > high)
            fail($sformatf("%s: conversion %0d of %.7f V (CLKF %s) gave %0d, ideal %0d, bound %0d to %0d",
                           copy_name[copy], n, vd, (n < levels.size()) ? "leading" : "lagging", code,
                           ideal_code(vd), low, high));
    endtask

    task automatic take_done_fall(input int copy);
        real width;
        if (done_rise[copy] < 0.0)
            return;
        width = $realtime - done_rise[copy];
        done_rise[copy] = -1.0;
        if (width < TF - 0.1 || width > TF + 0.1)
            fail($sformatf("%s: DONE high for %.3f ns, not one CLKF cycle", copy_name[copy], width));
    endtask

    // DOUT changes only with DONE rising, or in reset
    task automatic take_dout_change(input int copy);
        #0.01;
        if (rst_n !== 1'b0 && done_of(copy) !== 1'b1)
            fail($sformatf("%s: DOUT changed to %b without DONE", copy_name[copy], code_of(copy)));
    endtask

    always @(posedge done_0) begin done_rise[0] = $realtime; take_code(0); end
    always @(posedge done_1) begin done_rise[1] = $realtime; take_code(1); end
    always @(posedge done_2) begin done_rise[2] = $realtime; take_code(2); end
    always @(negedge done_0) take_done_fall(0);
    always @(negedge done_1) take_done_fall(1);
    always @(negedge done_2) take_done_fall(2);
    always @(dout_0) if ($realtime > 2.0) take_dout_change(0);
    always @(dout_1) if ($realtime > 2.0) take_dout_change(1);
    always @(dout_2) if ($realtime > 2.0) take_dout_change(2);

    // Unknown outputs at every sampling edge
    always @(posedge clks)
        for (int c = 0; c < COPIES; c++)
            if ((^{code_of(c), done_of(c)}) === 1'bx)
                fail($sformatf("%s: DOUT %b DONE %b unknown at a sampling edge", copy_name[c], code_of(c), done_of(c)));

    // Bounds, and the verdict after the last conversion
    initial begin
        #1;
        for (int c = 0; c < COPIES; c++) begin
            bound[c] = error_bound(c);
            sigma[c] = noise_sigma(c);
            $display("error bound %-8s %.3f LSB (noise sigma %.3f LSB)", copy_name[c], bound[c] / LSB, sigma[c] / LSB);
        end

        #(edge_time(total) + TS / 2.0 - $realtime);
        for (int c = 0; c < COPIES; c++)
            for (int n = 0; n < total; n++)
                if (!seen[c * MOST + n] && n != reset_at[0] && n != reset_at[1])
                    fail($sformatf("%s: conversion %0d of %.7f V gave no code", copy_name[c], n, level_of(n)));
        $display("codes checked: %0d over %0d levels, both CLKF orders, %0d copies", codes_checked, levels.size(), COPIES);
        $display("largest distance from the ideal code: ideal %0d, typical %0d, offsets %0d LSB", worst[0], worst[1], worst[2]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
