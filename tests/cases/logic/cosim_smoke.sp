gs_logic co-simulation smoke test (d_cosim, Icarus Verilog)
* Two conversions from reset with the comparator levels driven by sources.
* CLKS rises at 100 ns + k*500 ns, CLKF is phase-locked (a rising edge on each
* CLKS rising edge); RST_N is released at 1 us with CLKS low, so the logic arms
* ens and the first conversion starts at 1.1 us (c0), the second at 1.6 us.
* Comparator patterns (levels change 2 ns after the boundary, cycle cX), raw
* decisions r1..r10 as the comparators give them; the logic negates r3..r10:
*   frame 1: cmph high c0..c10, cmpl high c10..c26 -> r1..r3 = +1, r4..r8 = 0,
*            r9 = -1, r10 = -1, so D1 = D2 = +1, D3 = -1, D9 = D10 = +1:
*            N = 1024 + 768 - 128 + 2 + 1 = 1667, code 833
*   frame 2: cmpl high c6..c20, cmph high c20..c28 -> r1 = r2 = -1,
*            r3..r6 = 0, r7..r9 = +1, r10 = +1, so D1 = D2 = -1, D7..D10 = -1:
*            N = 1024 - 768 - 14 - 1 = 241, code 120
* $ROOT is replaced with the project root before the run. ngspice lowercases
* the deck, the vvp path included, so the root given must have no capitals
* (tests/cases/logic/run.sh runs from the root with $ROOT = .).

.param vddd=1.2
.include $ROOT/benches/gs_logic_bridges.inc

* Sources: clocks 50 ohm with 200 ps edges, the others 50 ohm too.
vclks clks_s 0 pulse(0 {vddd} 100n 200p 200p 249.8n 500n)
rclks clks_s clks 50
vclkf clkf_s 0 pulse(0 {vddd} 37.5n 200p 200p 7.6125n 15.625n)
rclkf clkf_s clkf 50
vrst rst_s 0 pwl(0 0 1u 0 1.0002u {vddd})
rrst rst_s rst_n 50
vcmph cmph_s 0 pwl(0 0 1102n 0 1102.2n {vddd} 1258.25n {vddd} 1258.45n 0
+ 1914.5n 0 1914.7n {vddd} 2039.5n {vddd} 2039.7n 0)
rcmph cmph_s cmph 50
vcmpl cmpl_s 0 pwl(0 0 1258.25n 0 1258.45n {vddd} 1508.25n {vddd} 1508.45n 0
+ 1695.75n 0 1695.95n {vddd} 1914.5n {vddd} 1914.7n 0)
rcmpl cmpl_s cmpl 50
cl1 clks 0 10f
cl2 clkf 0 10f
cl3 rst_n 0 10f
cl4 cmph 0 10f
cl5 cmpl 0 10f

xin clkf clks rst_n cmph cmpl lg_clkf lg_clks lg_rstn lg_cmph lg_cmpl gs_logic_in
acosim [lg_cmpl lg_cmph lg_rstn lg_clks lg_clkf]
+ [lg_fin lg_arst lg_sin lg_ampb lg_ampa lg_ens lg_enf lg_done
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0] gs_logic_cosim
.model gs_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/gs_logic.vvp"] delay=100p
xout lg_fin lg_arst lg_sin lg_ampb lg_ampa lg_ens lg_enf lg_done
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0
+ n_fin n_arst n_sin n_ampb n_ampa ens enf done
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 gs_logic_out
* DOUT and DONE load 10 fF each, the level outputs a few gate inputs.
cd0 dout0 0 10f
cd1 dout1 0 10f
cd2 dout2 0 10f
cd3 dout3 0 10f
cd4 dout4 0 10f
cd5 dout5 0 10f
cd6 dout6 0 10f
cd7 dout7 0 10f
cd8 dout8 0 10f
cd9 dout9 0 10f
cdn done 0 10f
cn1 enf 0 5f
cn2 ens 0 5f
cn3 n_ampa 0 5f
cn4 n_ampb 0 5f
cn5 n_sin 0 5f
cn6 n_arst 0 5f
cn7 n_fin 0 5f

* Bench-only observer: the boundary clock the phase generator forms.
bbclk bclk 0 v = {vddd} * (((v(clkf) > {vddd/2}) * (v(enf) > {vddd/2})
+ + (v(clks) > {vddd/2}) * (v(ens) > {vddd/2})) > 0.5)

.options reltol=1e-4 method=gear
.control
set num_threads=1
tran 20p 2.2u 0 50p
let npass = 0
let nfail = 0
let vth = 0.6
* --- boundaries: 22 in the two frames, c0 on CLKS, never before 1.1 us ---
let tf = 15.625e-9
let bl = vector(11)
compose bl values 0 4 8 12 16 19 22 24 26 27 28
let nb = 0
while nb < 22
  let nb = nb + 1
  let fr = floor((nb - 1) / 11)
  let ix = nb - 1 - 11 * fr
  let texp = 1.1e-6 + 0.5e-6 * fr + bl[ix] * tf + 0.1e-9
  meas tran tb when v(bclk)=0.6 rise=$&nb
  if abs(tb - texp) < 0.6e-9
    let npass = npass + 1
  else
    let nfail = nfail + 1
    echo "FAIL boundary $&nb at $&tb, expected $&texp"
  end
end
meas tran tb23 when v(bclk)=0.6 rise=23
if abs(tb23 - 2.1001e-6) < 0.6e-9
  let npass = npass + 1
else
  let nfail = nfail + 1
  echo "FAIL boundary 23 at $&tb23, expected c0 of the third frame"
end
* --- levels just before each boundary of frame 1 (step levels captured) ---
* codes: fin*16 + arst*8 + sin*4 + ampb*2 + ampa
let lx = vector(11)
compose lx values 1 2 1 2 1 2 1 2 17 8 12
let ib = 0
while ib < 11
  let tchk = 1.1e-6 + bl[ib] * tf - 2e-9
  meas tran l0 find v(n_ampa) at=$&tchk
  meas tran l1 find v(n_ampb) at=$&tchk
  meas tran l2 find v(n_sin) at=$&tchk
  meas tran l3 find v(n_arst) at=$&tchk
  meas tran l4 find v(n_fin) at=$&tchk
  let lv = (l0 gt vth) + 2 * (l1 gt vth) + 4 * (l2 gt vth) + 8 * (l3 gt vth) + 16 * (l4 gt vth)
  let lvx = lx[ib]
  let bcx = bl[ib]
  if lv = lvx
    let npass = npass + 1
  else
    let nfail = nfail + 1
    echo "FAIL levels before boundary c$&bcx: $&lv, expected $&lvx"
  end
  let ib = ib + 1
end
* --- reset state at 0.5 us and the armed state at 1.05 us ---
meas tran r0 find v(n_ampa) at=0.5u
meas tran r2 find v(n_sin) at=0.5u
meas tran r3 find v(n_arst) at=0.5u
meas tran r5 find v(ens) at=0.5u
meas tran r6 find v(enf) at=0.5u
if (r0 lt vth) & (r2 gt vth) & (r3 gt vth) & (r5 lt vth) & (r6 lt vth)
  let npass = npass + 1
else
  let nfail = nfail + 1
  echo "FAIL reset levels"
end
meas tran a0 find v(n_ampa) at=1.05u
meas tran a2 find v(n_sin) at=1.05u
meas tran a5 find v(ens) at=1.05u
if (a0 gt vth) & (a2 lt vth) & (a5 gt vth)
  let npass = npass + 1
else
  let nfail = nfail + 1
  echo "FAIL armed levels before the first c0"
end
* --- done: one c27 cycle a conversion ---
meas tran dr1 when v(done)=0.6 rise=1
meas tran df1 when v(done)=0.6 fall=1
meas tran dr2 when v(done)=0.6 rise=2
let t27 = 1.1e-6 + 27 * tf + tf / 2
if (abs(dr1 - t27) < 1e-9) & (abs(df1 - dr1 - tf) < 0.2e-9) & (abs(dr2 - dr1 - 0.5e-6) < 0.2e-9)
  let npass = npass + 1
else
  let nfail = nfail + 1
  echo "FAIL done at $&dr1 .. $&df1, second at $&dr2"
end
* --- codes: read at c28 + 5 ns of each frame, and before the first done ---
let cexp = vector(3)
compose cexp values 0 833 120
let tcode = vector(3)
compose tcode values 1.5e-6 1.5425e-6 2.0425e-6
let ic = 0
while ic < 3
  let tc = tcode[ic]
  let code = 0
  let bit = 0
  foreach nm dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
    meas tran vb find v($nm) at=$&tc
    let code = code + (vb gt vth) * 2^bit
    let bit = bit + 1
  end
  let ce = cexp[ic]
  if code = ce
    let npass = npass + 1
    echo "code at $&tc s: $&code"
  else
    let nfail = nfail + 1
    echo "FAIL code at $&tc s: $&code, expected $&ce"
  end
  let ic = ic + 1
end
echo "cosim_smoke: $&npass passed, $&nfail failed"
.endc
.end
