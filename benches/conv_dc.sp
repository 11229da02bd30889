* conv_dc: eight DC levels through Guistep from reset, gs_logic co-simulated; CLKF leads CLKS by 1 ns
*
* Levels (differential, V): two near +-90% of full scale, +-(VREF/4 + 3 mV) beside the comparator
* thresholds, -0.1 mV (ideal code 511), +0.3 V (ideal 819), and two more inside the range.
* Conversion n samples at the CLKS edge 0.75 us + n 0.5 us; its level is applied 20 ns after the previous
* sampling edge. tools/gsmeas.py reads the codes from DOUT during each DONE pulse.
.include benches/conv_bench.inc
* KLU: the sparse solver that keeps a whole-converter transient within minutes
.option klu
acosim [d_cmpl d_cmph d_rst_n d_clks d_clkf] [d_n_fin d_n_arst d_n_sin d_n_ampb d_n_ampa d_ens d_enf d_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] gs_logic_cosim
.model gs_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gs_logic.vvp"] delay=100p
.param l0=-0.45 l1=-0.3301 l2=-0.128 l3=-0.0001 l4=0.128 l5=0.2002 l6=0.3 l7=0.45
.csparam l0={l0} l1={l1} l2={l2} l3={l3} l4={l4} l5={l5} l6={l6} l7={l7}
* CLKF leads the CLKS edges by 1 ns (the order that DR5 guards against)
.param tf_lead=1n tf_per=15.625n
* CLKS 2 MHz rising at 0.25 us + n 0.5 us; CLKF phase-locked, a rising edge tf_lead before each CLKS edge
VCS clks_s 0 pulse(0 {vddd} 0.25u 0.2n 0.2n 249.8n 500n)
VCF clkf_s 0 pulse(0 {vddd} {tf_per - tf_lead} 0.2n 0.2n {tf_per/2 - 0.2n} {tf_per})
VVD vd 0 pwl(0 {l0} 0.77u {l0} 0.771u {l1} 1.27u {l1} 1.271u {l2} 1.77u {l2} 1.771u {l3}
+ 2.27u {l3} 2.271u {l4} 2.77u {l4} 2.771u {l5} 3.27u {l5} 3.271u {l6} 3.77u {l6} 3.771u {l7})
.control
set num_threads=1
set filetype=binary
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(clks) v(clkf) v(rst_n) v(cmph) v(cmpl) v(xdut.xcore.outp) v(xdut.xcore.outn)
option reltol=1e-3
set xtrtol=7
tran 0.5n 4.72u uic
write conv_dc.raw v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(clks) v(clkf) v(rst_n) v(cmph) v(cmpl) v(xdut.xcore.outp) v(xdut.xcore.outn)
echo "$&l0 $&l1 $&l2 $&l3 $&l4 $&l5 $&l6 $&l7" > levels.txt
.endc
.end
