* conv_sine: eight conversions of a near-Nyquist sine at 0.49 V differential, from reset, gs_logic co-simulated
*
* 953.125 kHz (61/128 of the sample rate): the eight samples fall at scattered phases and slopes up to
* 2.9 mV/ns. tools/gsmeas.py takes each conversion's sampling instant as the measured top-plate opening
* (TCMA falling through VDDD/2), fits one tracking delay over all eight, and compares each code with the
* ideal code of the sine at that instant less the delay. CLKF's edges coincide with the CLKS edges.
.include benches/conv_bench.inc
* KLU: the sparse solver that keeps a whole-converter transient within minutes
.option klu
acosim [d_cmpl d_cmph d_rst_n d_clks d_clkf] [d_n_fin d_n_arst d_n_sin d_n_ampb d_n_ampa d_ens d_enf d_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] gs_logic_cosim
.model gs_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gs_logic.vvp"] delay=100p
.param tf_lead=0 tf_per=15.625n
* CLKS 2 MHz rising at 0.25 us + n 0.5 us; CLKF phase-locked, a rising edge tf_lead before each CLKS edge
VCS clks_s 0 pulse(0 {vddd} 0.25u 0.2n 0.2n 249.8n 500n)
VCF clkf_s 0 pulse(0 {vddd} {tf_per - tf_lead} 0.2n 0.2n {tf_per/2 - 0.2n} {tf_per})
.csparam sin_amp=0.49 sin_freq=953.125k sin_phase=0.7
VVD vd 0 sin(0 0.49 953.125k 0 0 {0.7*180/3.14159265358979})
.control
set num_threads=1
set filetype=binary
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(clks) v(clkf) v(rst_n) v(xdut.xcore.tcma) v(cmph) v(cmpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(vinp) v(vinn)
option reltol=1e-3
set xtrtol=7
tran 0.5n 4.72u uic
write conv_sine.raw v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(clks) v(clkf) v(rst_n) v(xdut.xcore.tcma) v(cmph) v(cmpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(vinp) v(vinn)
echo "$&sin_amp $&sin_freq $&sin_phase" > sine.txt
.endc
.end
