* bsw_ron: characterisation of the bootstrapped switch gs_bsw (w = 10u, nsw = 1) on a 0.5 pF capacitor
*
* S is driven through 500 ohm (the input source), D carries 0.5 pF of cap_cmim. Seven 100 ns frames,
* one per S level (0.3, 0.35, 0.45, 0.6, 0.75, 0.85, 0.9 V): S moves while the switch is off, EN rises
* at 10 ns, a 20 uA test current enters D from 30 to 50 ns, EN falls at 60 ns. An eighth frame tracks
* 0.3 V, opens at 760 ns, moves S to 0.9 V at 770 ns and holds for 500 ns.
* Figures:
*   ron_ohm_0p3/0p6/0p9: (V(D) - V(S)) with the test current minus the same without, over 20 uA, both
*                        averaged over 9 ns of settled tracking; ron_max_ohm the worst of all seven
*                        levels; ron_spread_pct = (max - min) / min over the seven levels, in percent.
*   ton_ns:  EN rising through VDD/2 to the gate drive V(G) - V(S) reaching 90% of its settled value,
*            worst of the seven frames.
*   toff_ns: EN falling through VDD/2 to V(G) - V(S) falling through 0.2 V (the main switch is then
*            well below threshold at every corner), worst of the seven frames.
*   inj_mv_0p35/0p6/0p85: V(D) 10 ns after turn-off minus V(D) 1 ns before it (charge injection and
*            clock feedthrough on 0.5 pF); inj_sd_mv: the signal-dependent part, max - min of the three.
*   sfeed_mv: the step on the held D (0.3 V) when S moves from 0.3 to 0.9 V behind the open switch.
*   droop_mv: the change of the held D over the following 500 ns (leakage), S at 0.9 V, D at 0.3 V.
*   qvdd_pc: charge drawn from VDD over the 0.6 V frame (one on/off cycle), in pC.
*   qen_fc, qenb_fc: charge the phase drivers deliver into EN on its rising edge and into ENB on its
*            rising edge (0.6 V frame), in fC.
*   vstress_v: the largest voltage across any device's gate-source, gate-drain or drain-source, or the
*            boot capacitor, over the run (bulk junctions excluded: all reverse-biased).

* supplies, 1 ohm
Vdd vdd0 0 {vdd}
Rdd vdd0 vdd 1

* phase: 50 ohm, 200 ps edges, complementary; on from 10 to 60 ns in each of the eight 100 ns frames
Ven en0 0 PULSE(0 {vddd} 10n 200p 200p 49.8n 100n 8)
Ren en0 en 50
Venb enb0 0 PULSE({vddd} 0 10n 200p 200p 49.8n 100n 8)
Renb enb0 enb 50

* S source, 500 ohm; levels change at 2 ns of each frame (switch off)
Vs s0 0 PWL(0 0.3 102n 0.3 102.5n 0.35 202n 0.35 202.5n 0.45 302n 0.45 302.5n 0.6 402n 0.6 402.5n 0.75
+ 502n 0.75 502.5n 0.85 602n 0.85 602.5n 0.9 702n 0.9 702.5n 0.3 770n 0.3 770.5n 0.9)
Rs s0 s 500

* test current into D, 20 uA from 30 to 50 ns of the first seven frames
It 0 d PULSE(0 20u 30n 0.5n 0.5n 19.5n 100n 7)

* device under test and its load: 0.5 pF of cap_cmim (18.2u x 18.2u) from D to ground
XSW s d en enb vdd 0 gs_bsw w=10u nsw=1
XCL d 0 cap_cmim w=18.2u l=18.2u

.control
set num_threads=1
save v(s) v(d) v(en) v(enb) v(vdd) i(vdd) i(ven) i(venb) v(xsw.g) v(xsw.t) v(xsw.b) v(xsw.x) v(xsw.n1)
tran 10p 1280n 0 50p
let vdv = v(vdd)
let vh = 0.5*vdv[0]
let vgs = v(xsw.g) - v(s)
let vds = v(d) - v(s)
* on-resistance at the five levels (frame k starts at k*100 ns)
let ron = vector(7)
let ton = vector(7)
let toff = vector(7)
let inj = vector(7)
let k = 0
while k < 7
  let t0 = k*100n
  let ta = t0 + 20n
  let tb = t0 + 29n
  let tc = t0 + 40n
  let td = t0 + 49n
  meas tran vdsa avg vds from=$&ta to=$&tb
  meas tran vdsb avg vds from=$&tc to=$&td
  let ron[k] = (vdsb - vdsa)/20u
  meas tran vgsf find vgs at=$&tb
  let v90 = 0.9*vgsf
  let tr0 = t0 + 5n
  let tr1 = t0 + 30n
  meas tran ton_t when vgs=$&v90 rise=1 from=$&tr0 to=$&tr1
  meas tran ten_r when v(en)=$&vh rise=1 from=$&tr0 to=$&tr1
  let ton[k] = ton_t - ten_r
  let tf0 = t0 + 55n
  let tf1 = t0 + 80n
  meas tran toff_t when vgs=0.2 fall=1 from=$&tf0 to=$&tf1
  meas tran ten_f when v(en)=$&vh fall=1 from=$&tf0 to=$&tf1
  let toff[k] = toff_t - ten_f
  let ti0 = t0 + 59n
  let ti1 = t0 + 70n
  meas tran vd0 find v(d) at=$&ti0
  meas tran vd1 find v(d) at=$&ti1
  let inj[k] = vd1 - vd0
  let k = k + 1
end
let ron_ohm_0p3 = ron[0]
let ron_ohm_0p6 = ron[3]
let ron_ohm_0p9 = ron[6]
let ron_max_ohm = vecmax(ron)
let ron_min = vecmin(ron)
let ron_spread_pct = 100*(ron_max_ohm - ron_min)/ron_min
let ton_ns = 1e9*vecmax(ton)
let toff_ns = 1e9*vecmax(toff)
let inj_mv_0p35 = 1e3*inj[1]
let inj_mv_0p6 = 1e3*inj[3]
let inj_mv_0p85 = 1e3*inj[5]
let i3 = vector(3)
let i3[0] = inj[1]
let i3[1] = inj[3]
let i3[2] = inj[5]
let inj_sd_mv = 1e3*(vecmax(i3) - vecmin(i3))
* hold: frame 8 opens at 760 ns, S moves at 770 ns, settled by 780 ns
meas tran vh0 find v(d) at=769n
meas tran vh1 find v(d) at=780n
meas tran vh2 find v(d) at=1280n
let sfeed_mv = 1e3*(vh1 - vh0)
let droop_mv = 1e3*(vh2 - vh1)
* VDD charge over the 0.6 V frame
meas tran qdd integ i(vdd) from=300n to=400n
let qvdd_pc = -1e12*qdd
* phase-driver charge: EN on its rising edge (310-330 ns), ENB on its rising edge (360-380 ns)
meas tran qen integ i(ven) from=309n to=330n
meas tran qenb integ i(venb) from=359n to=380n
let qen_fc = -1e15*qen
let qenb_fc = -1e15*qenb
* device stress
let st = abs(vgs)
let st = st + (abs(v(xsw.g) - v(d)) - st)*(abs(v(xsw.g) - v(d)) gt st)
let st = st + (abs(vds) - st)*(abs(vds) gt st)
let st = st + (abs(v(xsw.t) - v(xsw.b)) - st)*(abs(v(xsw.t) - v(xsw.b)) gt st)
let st = st + (abs(v(xsw.g) - v(xsw.b)) - st)*(abs(v(xsw.g) - v(xsw.b)) gt st)
let st = st + (abs(v(xsw.t) - v(xsw.g)) - st)*(abs(v(xsw.t) - v(xsw.g)) gt st)
let st = st + (abs(v(xsw.t) - v(xsw.x)) - st)*(abs(v(xsw.t) - v(xsw.x)) gt st)
let st = st + (abs(v(xsw.g) - v(xsw.x)) - st)*(abs(v(xsw.g) - v(xsw.x)) gt st)
let st = st + (abs(v(xsw.t) - v(vdd)) - st)*(abs(v(xsw.t) - v(vdd)) gt st)
let st = st + (abs(v(xsw.g) - v(vdd)) - st)*(abs(v(xsw.g) - v(vdd)) gt st)
let st = st + (abs(v(xsw.g) - v(xsw.n1)) - st)*(abs(v(xsw.g) - v(xsw.n1)) gt st)
let st = st + (abs(v(xsw.n1) - v(vdd)) - st)*(abs(v(xsw.n1) - v(vdd)) gt st)
let st = st + (abs(v(xsw.n1) - v(enb)) - st)*(abs(v(xsw.n1) - v(enb)) gt st)
let st = st + (abs(v(xsw.x) - v(xsw.b)) - st)*(abs(v(xsw.x) - v(xsw.b)) gt st)
let st = st + (abs(v(xsw.x) - v(vdd)) - st)*(abs(v(xsw.x) - v(vdd)) gt st)
let st = st + (abs(v(xsw.x) - v(en)) - st)*(abs(v(xsw.x) - v(en)) gt st)
let st = st + (abs(v(xsw.b) - v(en)) - st)*(abs(v(xsw.b) - v(en)) gt st)
let st = st + (abs(v(xsw.b) - v(enb)) - st)*(abs(v(xsw.b) - v(enb)) gt st)
let st = st + (abs(v(xsw.b) - v(s)) - st)*(abs(v(xsw.b) - v(s)) gt st)
let st = st + (abs(v(xsw.b)) - st)*(abs(v(xsw.b)) gt st)
let st = st + (abs(v(xsw.n1)) - st)*(abs(v(xsw.n1)) gt st)
let vstress_v = vecmax(st)
echo "ron_ohm_0p3 = $&ron_ohm_0p3"
echo "ron_ohm_0p6 = $&ron_ohm_0p6"
echo "ron_ohm_0p9 = $&ron_ohm_0p9"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_spread_pct = $&ron_spread_pct"
echo "ton_ns = $&ton_ns"
echo "toff_ns = $&toff_ns"
echo "inj_mv_0p35 = $&inj_mv_0p35"
echo "inj_mv_0p6 = $&inj_mv_0p6"
echo "inj_mv_0p85 = $&inj_mv_0p85"
echo "inj_sd_mv = $&inj_sd_mv"
echo "sfeed_mv = $&sfeed_mv"
echo "droop_mv = $&droop_mv"
echo "qvdd_pc = $&qvdd_pc"
echo "qen_fc = $&qen_fc"
echo "qenb_fc = $&qenb_fc"
echo "vstress_v = $&vstress_v"
.endc
.end
