// gs_logic_cosim: gs_logic behind one input vector and one output vector for
// ngspice's d_cosim (Icarus Verilog through the ivlng shim). The shim maps
// the A-device's node lists onto these vectors most significant bit first,
// so the node lists read in the same order as the concatenations below:
//   inputs  [ cmpl cmph rst_n clks clkf ]
//   outputs [ n_fin n_arst n_sin n_ampb n_ampa ens enf done
//             dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ]
// Simulation only: this file is not synthesised.

`timescale 1ns/1ps

module gs_logic_cosim (
    input  wire [4:0]  din,   // {cmpl, cmph, rst_n, clks, clkf}
    output wire [17:0] dq     // {n_fin, n_arst, n_sin, n_ampb, n_ampa, ens, enf, done, dout[9:0]}
);

    wire [9:0] dout;
    wire       done, enf, ens, n_ampa, n_ampb, n_sin, n_arst, n_fin;

    gs_logic u_logic (
        .clkf   (din[0]),
        .clks   (din[1]),
        .rst_n  (din[2]),
        .cmph   (din[3]),
        .cmpl   (din[4]),
        .dout   (dout),
        .done   (done),
        .enf    (enf),
        .ens    (ens),
        .n_ampa (n_ampa),
        .n_ampb (n_ampb),
        .n_sin  (n_sin),
        .n_arst (n_arst),
        .n_fin  (n_fin)
    );

    assign dq = {n_fin, n_arst, n_sin, n_ampb, n_ampa, ens, enf, done, dout};

endmodule
