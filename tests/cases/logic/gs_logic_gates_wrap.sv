// Gate-level check: presents the synthesised netlist (module renamed
// gs_logic_gates, one-bit dout ports) as gs_logic, so tb_gs_logic runs on it
// unchanged with the kit's standard-cell Verilog models (zero delay).
`timescale 1ns/1ps

module gs_logic (
    input  logic       clkf, clks, rst_n, cmph, cmpl,
    output logic [9:0] dout,
    output logic       done, enf, ens, n_ampa, n_ampb, n_sin, n_arst, n_fin
);
    gs_logic_gates u_gates (
        .clkf, .clks, .rst_n, .cmph, .cmpl,
        .\dout[0] (dout[0]), .\dout[1] (dout[1]), .\dout[2] (dout[2]),
        .\dout[3] (dout[3]), .\dout[4] (dout[4]), .\dout[5] (dout[5]),
        .\dout[6] (dout[6]), .\dout[7] (dout[7]), .\dout[8] (dout[8]),
        .\dout[9] (dout[9]),
        .done, .enf, .ens, .n_ampa, .n_ampb, .n_sin, .n_arst, .n_fin
    );
endmodule
