* Bridges between the analog nets and the co-simulated gs_logic (d_cosim,
* Icarus Verilog). The d_cosim instance itself stays in each deck, between
* gs_logic_in and gs_logic_out; its vectors are, most significant bit first:
*   inputs  [ cmpl cmph rst_n clks clkf ]
*   outputs [ n_fin n_arst n_sin n_ampb n_ampa ens enf done
*             dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ]
* Needs the parameter vddd (logic supply) from the deck.

* Analog to digital: one threshold at vddd/2 (in_low = in_high, so a slow
* edge never reads as unknown); 10 ps bridge delay, set explicitly (the XSPICE
* default is 1 ns).
.subckt gs_logic_in clkf clks rst_n cmph cmpl d_clkf d_clks d_rst_n d_cmph d_cmpl
abr_in [clkf clks rst_n cmph cmpl] [d_clkf d_clks d_rst_n d_cmph d_cmpl] gs_logic_in_adc
.model gs_logic_in_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p
.ends gs_logic_in

* Digital to analog: 0 to vddd with 100 ps edges (about a standard-cell
* output into a few fF); an unknown output is driven to vddd/2 so that it
* shows on the analog side.
.subckt gs_logic_out d_n_fin d_n_arst d_n_sin d_n_ampb d_n_ampa d_ens d_enf d_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ n_fin n_arst n_sin n_ampb n_ampa ens enf done
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
abr_out [d_n_fin d_n_arst d_n_sin d_n_ampb d_n_ampa d_ens d_enf d_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [n_fin n_arst n_sin n_ampb n_ampa ens enf done
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] gs_logic_out_dac
.model gs_logic_out_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p
.ends gs_logic_out
