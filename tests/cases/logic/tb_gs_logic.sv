// Self-checking Icarus bench of gs_logic: correction, frame schedule, boundary
// enables, reset and unknown comparator levels.
//
// Around the logic sits a behavioural phase generator and MDAC: BCLK =
// (CLKF & enf) | (CLKS & ens); each rising BCLK captures the n_* levels (the
// generator is reset to SAMPLE by RST_N), and the comparators latch 1 ns later
// on the physical residue, thresholds +-VREF/4, D10 at zero. The MDAC model
// works on raw decisions as the circuit does: step 1 doubles straight, set B
// takes step 1's output crossed and step 2's DAC select is negated, later
// steps double straight, so the comparators see +V(k) for k <= 2 and -V(k)
// after. 2 ns after the falling CLKF edge in the boundary's cycle the levels
// turn random, so a decision read in any other cycle is caught. Each
// conversion's code is compared with floor(512*(1 + Vd/0.5 V)) clipped to
// 0..1023.
//
// Plusargs: +skew=<ns> CLKF rising edge relative to the CLKS rising edge
// (-1: CLKF leads, +1: CLKF lags); +seed=<n> fixed seed of the random levels.
// Last line: "N passed, M failed"; $fatal (non-zero exit) on any failure.

`timescale 1ns/1fs

module tb_gs_logic;

    localparam real VREF  = 0.5;
    localparam real TF    = 15.625;     // CLKF period, ns
    localparam real TS    = 500.0;      // CLKS period, ns
    localparam real T0    = 100.0;      // first CLKS rising edge, ns

    // Frame: boundary cycles and their steps (1..9 amplify, 10 final, 11 sample).
    integer bcyc [0:10];
    initial begin
        bcyc[0] = 0;  bcyc[1] = 4;  bcyc[2] = 8;  bcyc[3] = 12; bcyc[4] = 16;
        bcyc[5] = 19; bcyc[6] = 22; bcyc[7] = 24; bcyc[8] = 26; bcyc[9] = 27;
        bcyc[10] = 28;
    end
    // Level codes {fin, arst, sin, ampb, ampa}.
    localparam logic [4:0] L_A = 5'b00001, L_B = 5'b00010, L_A9 = 5'b10001,
                           L_FIN = 5'b01000, L_SMP = 5'b01100;

    real  skew;
    logic clkf = 1'b0, clks = 1'b0, rst_n = 1'b0;
    logic cmph = 1'b0, cmpl = 1'b0;
    wire [9:0] dout;
    wire done, enf, ens, n_ampa, n_ampb, n_sin, n_arst, n_fin;
    wire [4:0] lv = {n_fin, n_arst, n_sin, n_ampb, n_ampa};

    gs_logic dut (.clkf, .clks, .rst_n, .cmph, .cmpl, .dout, .done, .enf, .ens,
                  .n_ampa, .n_ampb, .n_sin, .n_arst, .n_fin);

    integer n_pass = 0, n_fail = 0;
    task automatic result(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL %0t ps: %s", $time / 1000, what);
        end
    endtask

    // ---------------- reference arithmetic ----------------
    function automatic integer ideal_code(input real vd);
        real x;
        x = 512.0 * (1.0 + vd / VREF);
        if (x < 0.0) return 0;
        if (x >= 1023.0) return 1023;
        return $rtoi(x);            // x >= 0: truncation is floor
    endfunction

    function automatic logic [9:0] code10(input real vd);
        integer c;
        c = ideal_code(vd);
        return c[9:0];
    endfunction

    function automatic integer dec15(input real v);   // k <= 9
        if (v > VREF / 4) return 1;
        if (v < -VREF / 4) return -1;
        return 0;
    endfunction

    // The correction as specified, from the decisions of the ideal recurrence.
    function automatic integer ref_code(input real vd);
        real v;
        integer n, d, k;
        v = vd;
        n = 1024;
        for (k = 1; k <= 9; k++) begin
            d = dec15(v);
            n += d * (1 << (10 - k));
            v = 2.0 * v - d * VREF;
        end
        n += (v > 0.0) ? 1 : -1;
        return n / 2;               // n >= 1
    endfunction

    // ---------------- clocks ----------------
    initial begin
        if (!$value$plusargs("skew=%f", skew)) skew = 0.0;
        forever begin
            // CLKS rising edges at T0 + k*TS
            #(T0 - $realtime);
            forever begin
                clks = 1'b1; #(TS / 2);
                clks = 1'b0; #(TS / 2);
            end
        end
    end
    initial begin
        real t;
        #0;
        t = T0 + skew - 4 * TF;     // CLKF rises on every CLKS rise, +skew
        #(t);
        forever begin
            clkf = 1'b1; #(TF / 2);
            clkf = 1'b0; #(TF / 2);
        end
    end

    // ---------------- levels to convert ----------------
    real    vq [$];        // input level per conversion
    integer gq [$];        // garbling: 0 none, 1 cmph=X at D3, 2 cmpl=X at D5, 3 cmph=X at D10
    real    v_now;
    integer g_now;

    // ---------------- behavioural phase generator and MDAC ----------------
    wire  bclk = (clkf & enf) | (clks & ens);
    logic [4:0] pg = L_SMP;
    integer k_step = 11;
    real    v_res;             // physical residue at the comparator inputs
    real    t_c0 = -1.0e9;     // time of the last CLKS rising edge
    real    t_f0 = -1.0e9;     // c0 of the running frame (boundary time)
    integer conv_open = 0;     // a sampled conversion awaiting its code
    real    conv_vd;
    integer conv_g;
    integer frame_err = 0;
    logic   expect_x;

    always @(posedge clks) t_c0 = $realtime;

    // The decision must be read at the falling edge in the boundary's own
    // cycle: 2 ns after that edge the comparator levels become random.
    logic scramble = 1'b0;
    always @(negedge clkf) if (scramble) begin
        scramble = 1'b0;
        cmph <= #2 $urandom % 2;
        cmpl <= #2 $urandom % 2;
    end

    always @(negedge rst_n) begin
        pg = L_SMP;
        k_step = 11;
        conv_open = 0;
    end

    always @(posedge bclk) if (rst_n) begin : boundary
        logic [4:0] nx;
        integer cyc, kexp, d;
        logic ph, pl;
        nx = lv;
        // which step does the captured level start?
        if (pg == L_SMP && nx == L_A) kexp = 1;
        else kexp = k_step + 1;
        if (k_step == 11 && nx != L_A) begin
            frame_err++;
            $display("FAIL %0t ps: boundary from SAMPLE into levels %b", $time / 1000, nx);
        end
        case (kexp)
            1, 3, 5, 7: if (nx != L_A)   frame_err++;
            2, 4, 6, 8: if (nx != L_B)   frame_err++;
            9:          if (nx != L_A9)  frame_err++;
            10:         if (nx != L_FIN) frame_err++;
            11:         if (nx != L_SMP) frame_err++;
            default:    frame_err++;
        endcase
        // boundary time: c0 from the CLKS edge, the others from CLKF edges
        if (kexp == 1) begin
            if ($realtime - t_c0 > 0.3 || !clks) begin
                frame_err++;
                $display("FAIL %0t ps: c0 boundary not on the CLKS edge", $time / 1000);
            end
            t_f0 = t_c0;
        end else begin
            cyc = $rtoi(($realtime - t_f0 - skew) / TF + 0.5);
            if (kexp > 11 || cyc != bcyc[kexp - 1] ||
                ($realtime - (t_f0 + skew + cyc * TF)) > 0.3 ||
                ($realtime - (t_f0 + skew + cyc * TF)) < -0.3) begin
                frame_err++;
                $display("FAIL %0t ps: step %0d boundary at cycle %0d (expected c%0d)",
                         $time / 1000, kexp, cyc, (kexp <= 11) ? bcyc[kexp - 1] : -1);
            end
        end
        // the residue and the comparators
        if (kexp == 1) begin
            v_now = (vq.size() > 0) ? vq.pop_front() : 0.0;
            g_now = (gq.size() > 0) ? gq.pop_front() : 0;
            v_res = v_now;
            conv_open = 1;
            conv_vd = v_now;
            conv_g = g_now;
            expect_x = 1'b0;
        end else if (kexp == 3) begin
            v_res = -2.0 * v_res + dec15(v_res) * VREF;
        end else if (kexp <= 10) begin
            v_res = 2.0 * v_res - dec15(v_res) * VREF;
        end
        if (kexp <= 9) begin
            d = dec15(v_res);
            ph = (v_res > VREF / 4);
            pl = (v_res > -VREF / 4);
            if (conv_g == 1 && kexp == 3) begin ph = 1'bx; expect_x = 1'b1; end
            if (conv_g == 2 && kexp == 5) begin
                pl = 1'bx;
                if (d != 1) expect_x = 1'b1;   // cmph = 1 decides without cmpl
            end
        end else if (kexp == 10) begin
            ph = (v_res > 0.0);
            pl = (v_res > -VREF / 4);
            if (conv_g == 3) begin ph = 1'bx; expect_x = 1'b1; end
        end else begin
            ph = $urandom % 2;             // comparators idle in SAMPLE
            pl = $urandom % 2;
        end
        cmph <= #1 ph;
        cmpl <= #1 pl;
        scramble = 1'b1;
        pg = nx;
        k_step = kexp;
    end

    // ---------------- cycle-by-cycle schedule ----------------
    function automatic logic [6:0] exp_sched(input integer m);  // {enf, ens, lv}
        integer j, b, s;
        logic en_f;
        logic [4:0] l;
        en_f = 1'b0;
        for (j = 1; j <= 10; j++) if (bcyc[j] == m + 1) en_f = 1'b1;
        // levels of the boundary b last presented: the latest b with b-1 <= m
        // (the edge in c31 presents step 1 for c0 = c32)
        s = 0;
        if (m != 31) for (j = 0; j <= 10; j++) if (bcyc[j] <= m + 1) s = j;
        case (s)
            0, 2, 4, 6: l = L_A;
            1, 3, 5, 7: l = L_B;
            8:          l = L_A9;
            9:          l = L_FIN;
            default:    l = L_SMP;
        endcase
        return {en_f, (m == 31), l};
    endfunction

    logic       running = 1'b0;   // a c0 boundary was enabled since reset
    integer     edges_since_rel = 0;
    integer     armed_edges = 0;  // edges >= 3 after release that saw CLKS low
    logic [9:0] dout_prev = '0;
    integer     frame_sched_err = 0;

    always @(negedge rst_n) begin
        #0.01;
        result({enf, ens, lv, done, dout} === {2'b00, L_SMP, 1'b0, 10'd0},
               "outputs not in their reset state while RST_N is low");
        running = 1'b0;
        edges_since_rel = 0;
        armed_edges = 0;
        dout_prev = '0;
    end

    always @(posedge clks) if (rst_n) begin
        if (!running) begin
            // armed exactly when the logic has had a live edge with CLKS low
            result(ens === (armed_edges > 0),
                   $sformatf("ens=%b at the first CLKS edge after reset (armed edges %0d)",
                             ens, armed_edges));
            if (ens === 1'b1) running = 1'b1;
        end else if (ens !== 1'b1) begin
            frame_sched_err++;
            $display("FAIL %0t ps: running, ens low at the CLKS edge", $time / 1000);
        end
    end

    // ens must never rise while CLKS is high
    always @(posedge ens) if (clks === 1'b1) begin
        result(1'b0, "ens rose while CLKS was high");
    end

    always @(negedge clkf) if (rst_n) begin : sched
        integer m;
        logic [6:0] e;
        logic cl;
        cl = clks;
        edges_since_rel++;
        #0.01;
        if (running) begin
            m = $rtoi(($realtime - t_c0) / TF);
            e = exp_sched(m);
            if ({enf, ens, lv} !== e) begin
                frame_sched_err++;
                $display("FAIL %0t ps: c%0d enf/ens/levels %b%b/%b, expected %b",
                         $time / 1000, m, enf, ens, lv, e);
            end
            if (done !== (m == 27)) begin
                frame_sched_err++;
                $display("FAIL %0t ps: c%0d done=%b", $time / 1000, m, done);
            end
            if (m != 27 && dout !== dout_prev) begin
                frame_sched_err++;
                $display("FAIL %0t ps: c%0d dout changed outside c27", $time / 1000, m);
            end
            if (m == 27) begin
                if (!conv_open) begin
                    result(1'b0, "DONE without a sampled conversion");
                end else if (conv_g != 0) begin
                    result(expect_x ? ($isunknown(dout) && done === 1'b1)
                                    : (dout === code10(conv_vd)),
                           $sformatf("garbled case %0d at Vd=%f: dout=%b (unknown expected: %b)",
                                     conv_g, conv_vd, dout, expect_x));
                end else begin
                    result(dout === code10(conv_vd),
                           $sformatf("Vd=%.7f V: code %0d, ideal %0d",
                                     conv_vd, dout, ideal_code(conv_vd)));
                end
                conv_open = 0;
            end
            if (m == 31) begin           // one schedule result a frame
                result(frame_sched_err == 0 && frame_err == 0,
                       $sformatf("frame schedule: %0d level/enable errors, %0d boundary errors",
                                 frame_sched_err, frame_err));
                frame_sched_err = 0;
                frame_err = 0;
            end
        end else begin
            // after release: two synchroniser edges in reset, then SAMPLE while
            // CLKS is high and armed (ens, step-1 levels) while it is low
            if (edges_since_rel >= 3 && cl === 1'b0) armed_edges++;
            if (edges_since_rel < 3 || cl === 1'b1)
                result({enf, ens, lv, done} === {2'b00, L_SMP, 1'b0},
                       $sformatf("pre-frame edge %0d: not SAMPLE (enf/ens/levels %b%b/%b)",
                                 edges_since_rel, enf, ens, lv));
            else
                result({enf, ens, lv, done} === {2'b01, L_A, 1'b0},
                       $sformatf("pre-frame edge %0d: not armed (enf/ens/levels %b%b/%b)",
                                 edges_since_rel, enf, ens, lv));
        end
        dout_prev = dout;
    end

    always @(posedge rst_n) edges_since_rel = 0;

    // ---------------- sequence ----------------
    task automatic wait_conversions(input integer n);
        repeat (n) @(posedge done);
        @(negedge clkf); @(negedge clkf);
    endtask

    // code edges: next to -VREF/4 (384), zero (512), +VREF/4 (640), the ends
    integer c_edges [0:10] = '{1, 2, 383, 384, 385, 511, 512, 513, 639, 640, 1023};
    integer i, seed, nu, bad, c;
    real vd, t;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 12345;
        $display("gs_logic bench: CLKF %s CLKS by %.1f ns, seed %0d",
                 (skew < 0) ? "leads" : "lags", (skew < 0) ? -skew : skew, seed);
        void'($urandom(seed));

        // 1. Correction formula against the ideal code (no simulation time).
        result(ref_code(0.3) == 819, "known answer +0.3 V != 819");
        result(ref_code(-0.1e-3) == 511, "known answer -0.1 mV != 511");
        foreach (c_edges[j]) begin
            for (c = -1; c <= 1; c += 2) begin
                vd = VREF * (c_edges[j] / 512.0 - 1.0) + c * 2.0e-6;
                result(ref_code(vd) == ideal_code(vd),
                       $sformatf("formula at Vd=%.7f: %0d, ideal %0d", vd, ref_code(vd), ideal_code(vd)));
            end
        end
        bad = 0;
        for (i = 0; i < 20000; i++) begin
            vd = (($urandom % 2000001) / 1000000.0 - 1.0) * 0.55;
            if (ref_code(vd) != ideal_code(vd)) bad++;
        end
        result(bad == 0, $sformatf("formula: %0d of 20000 random levels off the ideal code", bad));

        // 2. Directed conversions: known answers, code edges next to +-VREF/4
        //    and zero (DR3), the full-scale ends, garbled comparator levels.
        vq.push_back(0.3);      gq.push_back(0);
        vq.push_back(-0.1e-3);  gq.push_back(0);
        foreach (c_edges[j]) begin
            for (c = -1; c <= 1; c += 2) begin
                vq.push_back(VREF * (c_edges[j] / 512.0 - 1.0) + c * 2.0e-6);
                gq.push_back(0);
            end
        end
        vq.push_back(0.6);  gq.push_back(0);      // beyond full scale: clips
        vq.push_back(-0.6); gq.push_back(0);
        vq.push_back(0.3);  gq.push_back(1);      // cmph unknown at D3
        vq.push_back(0.3);  gq.push_back(0);      // next conversion clean
        vq.push_back(-0.2); gq.push_back(2);      // cmpl unknown at D5, cmph = 1
        vq.push_back(0.2);  gq.push_back(2);      // cmpl unknown at D5, cmph = 0
        vq.push_back(0.01); gq.push_back(3);      // cmph unknown at D10
        vq.push_back(-0.1e-3); gq.push_back(0);

        // Release with CLKS high.
        @(posedge clks); @(posedge clks);
        #60;
        rst_n = 1'b1;
        wait_conversions(vq.size());

        // 3. Reset in mid-conversion, release with CLKS low a few cycles
        //    before its rise, random levels.
        @(posedge clks);
        #(10 * TF + 3);
        rst_n = 1'b0;
        #1300;
        vq.delete(); gq.delete();
        for (i = 0; i < 150; i++) begin
            vq.push_back((($urandom % 2000001) / 1000000.0 - 1.0) * 0.52);
            gq.push_back(0);
        end
        @(negedge clks);
        #(TS / 2 - 5 * TF - 3);
        rst_n = 1'b1;
        wait_conversions(vq.size());

        // 4. Release 20 ns before a CLKS rise: one live edge at most, that
        //    rise must not be enabled; the next one starts the frame.
        @(posedge clks);
        #(100);
        rst_n = 1'b0;
        vq.delete(); gq.delete();
        for (i = 0; i < 100; i++) begin
            vq.push_back((($urandom % 2000001) / 1000000.0 - 1.0) * 0.52);
            gq.push_back(0);
        end
        @(negedge clks);
        #(TS / 2 - 20);
        rst_n = 1'b1;
        wait_conversions(vq.size());

        // 5. Release so that the third edge after it is the one in c31: the
        //    tightest arming that still catches the rise.
        @(posedge clks);
        #(100);
        rst_n = 1'b0;
        vq.delete(); gq.delete();
        for (i = 0; i < 100; i++) begin
            vq.push_back((($urandom % 2000001) / 1000000.0 - 1.0) * 0.52);
            gq.push_back(0);
        end
        @(negedge clks);
        #(TS / 2 + skew - TF / 2 - 2 * TF - 3);
        rst_n = 1'b1;
        wait_conversions(vq.size());

        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "gs_logic bench failed");
        $finish;
    end

    // watchdog
    initial begin
        #2.0e6;
        $display("FAIL: timeout");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $fatal(1, "timeout");
    end

endmodule
