// gs_model_tb: DC levels or a sine through guistep_model, one `code INDEX DOUT VD` line a conversion.

`timescale 1ns/1ps

module gs_model_tb;

    localparam real VCM  = 0.6;
    localparam real T0   = 200.0;    // first sampling edge, ns
    localparam real STEP = 0.01;     // sine update step near a sampling edge, ns

    real clks_ns = 500.0;
    real clkf_ns = 15.625;
    real skew_ns = -1.0;
    real sine_hz = 0.0;
    real amplitude = 0.0;
    integer count = 0;

    real vinp = VCM, vinn = VCM;
    real refp = 0.85, refn = 0.35, vcm = VCM;
    logic clks = 1'b0, clkf = 1'b0, rst_n;
    wire [9:0] dout;
    wire done;

    guistep_model dut (
        .VINP (vinp), .VINN (vinn), .REFP (refp), .REFN (refn), .VCM (vcm),
        .CLKS (clks), .CLKF (clkf), .RST_N (rst_n), .DOUT (dout), .DONE (done)
    );

    real levels [$];
    real sampled [$];

    task automatic read_levels(input string path);
        integer fd, n;
        string line;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "gs_model_tb: cannot read %s", path);
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            n = $sscanf(line, "%f", value);
            if (n == 1)
                levels.push_back(value);
            else if (n > 0)
                $fatal(1, "gs_model_tb: not a level: %s", line);
        end
        $fclose(fd);
        if (levels.size() == 0)
            $fatal(1, "gs_model_tb: no level in %s", path);
        count = levels.size();
    endtask

    function automatic real sine_at(input real t_ns);
        return amplitude * $sin(2.0 * 3.14159265358979 * sine_hz * (t_ns - T0) * 1.0e-9);
    endfunction

    task automatic apply(input real vd);
        vinp = VCM + vd / 2.0;
        vinn = VCM - vd / 2.0;
    endtask

    // Plusargs and clocks
    // +levels=FILE (one differential level a line) or +sine_hz, +amplitude
    // and +count; +clks_ns, +clkf_ns, and +skew_ns with CLKF ahead when negative.
    initial begin
        string path;
        void'($value$plusargs("clks_ns=%f", clks_ns));
        void'($value$plusargs("clkf_ns=%f", clkf_ns));
        void'($value$plusargs("skew_ns=%f", skew_ns));
        if ($value$plusargs("levels=%s", path))
            read_levels(path);
        else if ($value$plusargs("sine_hz=%f", sine_hz)) begin
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("count=%d", count))
                $fatal(1, "gs_model_tb: a sine needs +amplitude and +count");
        end else
            $fatal(1, "gs_model_tb: give +levels=FILE or +sine_hz, +amplitude and +count");
        if (count <= 0)
            $fatal(1, "gs_model_tb: nothing to convert");
        #0.5;
        if (dut.u_analog.track_t0_s + dut.u_analog.track_t1_s * amplitude + dut.u_analog.track_t2_s * amplitude ** 2 > 5.0e-9
            || dut.u_analog.track_t0_s - dut.u_analog.track_t1_s * amplitude + dut.u_analog.track_t2_s * amplitude ** 2 > 5.0e-9)
            $fatal(1, "gs_model_tb: a tracking delay beyond 5 ns looks back past the sine's fine steps");

        fork
            for (int n = 0; ; n++) begin
                #(T0 + n * clks_ns - $realtime) clks = 1'b1;
                #(T0 + (n + 0.5) * clks_ns - $realtime) clks = 1'b0;
            end
            // Each CLKF edge from its own absolute time: half of 15.625 ns
            // rounds to the 1 ps precision, and a relative delay would let
            // CLKF slip a whole cycle against CLKS every 488 conversions.
            for (int m = 0; ; m++) begin
                #(T0 + skew_ns + (m - 8) * clkf_ns - $realtime) clkf = 1'b1;
                #(T0 + skew_ns + (m - 7.5) * clkf_ns - $realtime) clkf = 1'b0;
            end
        join
    end

    // Input: each level from 10 ns after the previous sampling edge, or the
    // sine in fine steps from 6 ns before each sampling edge to 1 ns after
    // it, which covers the tracking delay; elsewhere the input is held.
    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #(T0 / 2.0) rst_n = 1'b1;
    end

    initial begin
        #0;
        for (int i = 0; i < count; i++) begin
            real edge_ns;
            edge_ns = T0 + i * clks_ns;
            if (sine_hz == 0.0) begin
                if (edge_ns - clks_ns + 10.0 > $realtime)
                    #(edge_ns - clks_ns + 10.0 - $realtime);
                apply(levels[i]);
                sampled.push_back(levels[i]);
            end else begin
                #(edge_ns - 6.0 - $realtime);
                while ($realtime < edge_ns + 1.0) begin
                    apply(sine_at($realtime));
                    #(STEP);
                end
                sampled.push_back(sine_at(edge_ns));
            end
        end
    end

    // Codes
    integer converted = 0;

    always @(posedge done) begin
        integer index;
        index = $rtoi(($realtime - T0) / clks_ns);
        if (index >= 0 && index < count) begin
            $display("code %0d %0d %.9f", index, dout, sampled[index]);
            converted++;
            if (converted == count)
                $finish;
        end
    end

    initial begin
        #(T0 + (count + 2) * clks_ns);
        $fatal(1, "gs_model_tb: %0d of %0d conversions gave a code", converted, count);
    end

endmodule
