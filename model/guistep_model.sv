// guistep_model: the converter for a chip's simulation, gs_logic around the
// real-number analog core. Analog ports are real volts.

`timescale 1ns/1ps

module guistep_model (
    input  real        VINP,
    input  real        VINN,
    input  real        REFP,
    input  real        REFN,
    input  real        VCM,
    input  logic       CLKS,
    input  logic       CLKF,
    input  logic       RST_N,
    output logic [9:0] DOUT,
    output logic       DONE
);

    logic enf, ens, n_ampa, n_ampb, n_sin, n_arst, n_fin;
    logic cmph, cmpl;

    gs_logic u_logic (
        .clkf   (CLKF),
        .clks   (CLKS),
        .rst_n  (RST_N),
        .cmph   (cmph),
        .cmpl   (cmpl),
        .dout   (DOUT),
        .done   (DONE),
        .enf    (enf),
        .ens    (ens),
        .n_ampa (n_ampa),
        .n_ampb (n_ampb),
        .n_sin  (n_sin),
        .n_arst (n_arst),
        .n_fin  (n_fin)
    );

    gs_analog u_analog (
        .vinp   (VINP),
        .vinn   (VINN),
        .refp   (REFP),
        .refn   (REFN),
        .vcm    (VCM),
        .clks   (CLKS),
        .clkf   (CLKF),
        .rst_n  (RST_N),
        .enf    (enf),
        .ens    (ens),
        .n_ampa (n_ampa),
        .n_ampb (n_ampb),
        .n_sin  (n_sin),
        .n_arst (n_arst),
        .n_fin  (n_fin),
        .cmph   (cmph),
        .cmpl   (cmpl)
    );

endmodule
