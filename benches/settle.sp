* settle: first-step residue of the first conversion after reset, at +0.49 V and at -0.49 V
*
* Each input runs twice with the same sampling edge (CLKS, 2.25 us): once with the 64 MHz step clock,
* once with the step clock slowed to 16 MHz so step 1 lasts 250 ns and settles fully. tools/gsmeas.py
* compares the residue V(OUTP)-V(OUTN) of the first run at the step start + 55 ns with the second run's
* at the step start + 240 ns. CLKF lags the CLKS edges by 1 ns.
.include benches/conv_bench.inc
* KLU: the sparse solver that keeps a whole-converter transient within minutes
.option klu
acosim [d_cmpl d_cmph d_rst_n d_clks d_clkf] [d_n_fin d_n_arst d_n_sin d_n_ampb d_n_ampa d_ens d_enf d_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] gs_logic_cosim
.model gs_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gs_logic.vvp"] delay=100p
.param tf_lead=-1n tf_per=15.625n vset=0.49
VVD vd 0 {vset}
.control
set num_threads=1
set filetype=binary
set appendwrite
save v(clks) v(rst_n) v(xdut.xcore.outp) v(xdut.xcore.outn)
tran 0.05n 2.5u uic
write settle.raw v(clks) v(rst_n) v(xdut.xcore.outp) v(xdut.xcore.outn)
alterparam tf_per=62.5n
reset
tran 0.05n 2.5u uic
write settle.raw v(clks) v(rst_n) v(xdut.xcore.outp) v(xdut.xcore.outn)
alterparam tf_per=15.625n
alterparam vset=-0.49
reset
tran 0.05n 2.5u uic
write settle.raw v(clks) v(rst_n) v(xdut.xcore.outp) v(xdut.xcore.outn)
alterparam tf_per=62.5n
reset
tran 0.05n 2.5u uic
write settle.raw v(clks) v(rst_n) v(xdut.xcore.outp) v(xdut.xcore.outn)
.endc
.end
