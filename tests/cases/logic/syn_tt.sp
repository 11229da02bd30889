gs_logic synthesised netlist on kit transistors, one conversion at tt 1.2 V
* The synthesised gs_logic (scripts/synth_logic.sh) on kit cells, driven by the
* clocks and comparator levels of the co-simulation smoke test, first frame
* at 100 ns: expected code 958, DONE at the edge in c27. Prints the average
* supply current over one whole frame (100 ns .. 600 ns).
* $PDK_ROOT and $ROOT are replaced before the run (tests/cases/logic/run.sh
* --spice); the PSP models need the kit's .spiceinit (osdi lines).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4 method=gear klu
.temp 27
.param vddd=1.2
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include $ROOT/build/logic/gs_logic_syn.spice
vdd vdd_s 0 {vddd}
rdd vdd_s vddd 1
vclks clks_s 0 pulse(0 {vddd} 100n 200p 200p 249.8n 500n)
rclks clks_s clks 50
vclkf clkf_s 0 pulse(0 {vddd} 37.5n 200p 200p 7.6125n 15.625n)
rclkf clkf_s clkf 50
vrst rst_s 0 pwl(0 0 50n 0 50.2n {vddd})
rrst rst_s rst_n 50
vcmph cmph_s 0 pwl(0 0 102n 0 102.2n {vddd} 258.25n {vddd} 258.45n 0)
rcmph cmph_s cmph 50
vcmpl cmpl_s 0 pwl(0 0 258.25n 0 258.45n {vddd} 508.25n {vddd} 508.45n 0)
rcmpl cmpl_s cmpl 50
xl clkf clks rst_n cmph cmpl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 done enf ens
+ n_ampa n_ampb n_sin n_arst n_fin vddd 0 gs_logic_syn
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f
cd8 d8 0 10f
cd9 d9 0 10f
cdn done 0 10f
cn1 enf 0 5f
cn2 ens 0 5f
cn3 n_ampa 0 5f
cn4 n_ampb 0 5f
cn5 n_sin 0 5f
cn6 n_arst 0 5f
cn7 n_fin 0 5f
.control
set num_threads=1
save v(clkf) v(clks) v(rst_n) v(enf) v(ens) v(n_ampa) v(n_ampb) v(n_sin) v(n_arst) v(n_fin) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) i(vdd)
tran 100p 620n
meas tran iavg avg i(vdd) from=100n to=600n
let idd_ua = -iavg * 1e6
let p_uw = idd_ua * 1.2
echo "logic_idd_ua = $&idd_ua"
echo "logic_uw = $&p_uw"
let code = 0
let bit = 0
foreach nm d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
  meas tran vb find v($nm) at=542.5n
  let code = code + (vb gt 0.6) * 2^bit
  let bit = bit + 1
end
if code = 958
  echo "syn_tt: 1 passed, 0 failed"
else
  echo "code $&code, expected 958"
  echo "syn_tt: 0 passed, 1 failed"
end
meas tran dr when v(done)=0.6 rise=1
meas tran df when v(done)=0.6 fall=1
meas tran e1 when v(enf)=0.6 rise=1
meas tran s1 when v(ens)=0.6 rise=1
meas tran s1f when v(ens)=0.6 fall=1
.endc
.end
