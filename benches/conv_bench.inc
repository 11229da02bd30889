* The converter's bench surroundings, shared by the converter benches: supplies, references, clocks,
* reset, the input generator (differential level from node vd), the IP with its co-simulated logic,
* and its output loads. The including deck drives node vd and the clock nodes clks_s and clkf_s, and
* holds the co-simulated logic's d_cosim instance (its path names the project root, which only a deck's
* own text can).
* Sources and impedances as the architecture's bench conventions (Ports of the converter).
.include spice/guistep.spice
.include spice/gs_core.spice
.include spice/gs_ota.spice
.include benches/gs_logic_bridges.inc
* supplies through 1 ohm, ramped from 0 V in 50 ns: the run starts from power-up (tran ... uic) rather
* than from an operating point, and the bias and CMFB start during the 0.75 us that precede the first sampling edge
VDDA vdda_s 0 pwl(0 0 50n {vdd})
RDDA vdda_s vdda 1
VDDD vddd_s 0 pwl(0 0 50n {vddd})
RDDD vddd_s vddd 1
* references: REFP 0.85 V and REFN 0.35 V through 50 ohm, VCM 0.6 V through 1 kohm
VRP refp_s 0 0.85
RRP refp_s refp 50
VRN refn_s 0 0.35
RRN refn_s refn 50
VCM vcm_s 0 0.6
RCM vcm_s vcm 1k
* input: 0.6 V common mode, +-vd/2 per side, 500 ohm per side
EVP vinp_s 0 vol='0.6 + 0.5*v(vd)'
EVN vinn_s 0 vol='0.6 - 0.5*v(vd)'
RVP vinp_s vinp 500
RVN vinn_s vinn 500
* clocks through 50 ohm; the including deck drives clks_s and clkf_s (200 ps edges)
RCS clks_s clks 50
RCF clkf_s clkf 50
* reset low until 0.45 us; the first conversion samples at the CLKS edge of 0.75 us
VRS rst_s 0 pwl(0 0 0.45u 0 0.4502u {vddd})
RRS rst_s rst_n 50
* the IP
XDUT vdda vddd 0 vinp vinn refp refn vcm clks clkf rst_n
+ enf ens n_ampa n_ampb n_sin n_arst n_fin cmph cmpl guistep
* its logic, co-simulated
XLI clkf clks rst_n cmph cmpl d_clkf d_clks d_rst_n d_cmph d_cmpl gs_logic_in
XLO d_n_fin d_n_arst d_n_sin d_n_ampb d_n_ampa d_ens d_enf d_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ n_fin n_arst n_sin n_ampb n_ampa ens enf done
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 gs_logic_out
* DOUT and DONE each load 10 fF
CL0 dout0 0 10f
CL1 dout1 0 10f
CL2 dout2 0 10f
CL3 dout3 0 10f
CL4 dout4 0 10f
CL5 dout5 0 10f
CL6 dout6 0 10f
CL7 dout7 0 10f
CL8 dout8 0 10f
CL9 dout9 0 10f
CLD done 0 10f
