// logic_reset: Icarus reset test of gs_logic. Every output must be a known 0 or 1:
//  - within 1 ns of RST_N falling, with every other input unknown (X) and the clocks X or toggling;
//  - through the whole reset, checked every 1 ns;
//  - after release, with the clocks running and comparator levels known, at every CLKF edge over
//    three conversions.
// Prints `unknown_outputs = N` (the count of output bits seen unknown at the checks) and
// `checks = M` (the number of checks made, so a test that checked nothing is visible).
`timescale 1ns/1ps
module tb_gs_logic_reset;
    logic clkf, clks, rst_n, cmph, cmpl;
    wire [9:0] dout;
    wire done, enf, ens, n_ampa, n_ampb, n_sin, n_arst, n_fin;
    gs_logic dut (.clkf(clkf), .clks(clks), .rst_n(rst_n), .cmph(cmph), .cmpl(cmpl), .dout(dout),
                  .done(done), .enf(enf), .ens(ens), .n_ampa(n_ampa), .n_ampb(n_ampb), .n_sin(n_sin),
                  .n_arst(n_arst), .n_fin(n_fin));
    wire [17:0] outs = {n_fin, n_arst, n_sin, n_ampb, n_ampa, ens, enf, done, dout};
    integer unknown = 0, checks = 0;
    task check;
        integer b;
        begin
            checks = checks + 1;
            for (b = 0; b < 18; b = b + 1)
                if (outs[b] !== 1'b0 && outs[b] !== 1'b1) unknown = unknown + 1;
        end
    endtask
    // clocks: X for the first 50 ns, then CLKF 64 MHz and CLKS 2 MHz, phase-locked
    initial begin
        clkf = 1'bx; clks = 1'bx;
        #50;
        clkf = 1'b0; clks = 1'b0;
        fork
            forever #7.8125 clkf = ~clkf;
            forever #250 clks = ~clks;
        join
    end
    integer k;
    initial begin
        rst_n = 1'bx; cmph = 1'bx; cmpl = 1'bx;
        #5 rst_n = 1'b0;
        #1 check;                                  // 1 ns after RST_N falls, every other input X
        for (k = 0; k < 1000; k = k + 1) #1 check; // through reset, with X and then running clocks
        cmph = 1'b0; cmpl = 1'b1;
        #10 rst_n = 1'b1;                          // release
        repeat (3 * 64) begin                      // three conversions, at every CLKF edge
            @(clkf); #0.5 check;
        end
        // comparator levels change every 7 ns from here to the end, known throughout
        repeat (64) begin
            @(negedge clkf); #3 {cmph, cmpl} = {$random} % 4; #0.5 check;
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
