* gs_bsw: clock-bootstrapped NMOS switch with a PMOS assist, for the MDAC's signal paths.
* S: the driven (low-impedance) side, whose voltage the gate follows; D: the capacitor side.
* EN/ENB: complementary VDD-level phase, EN high = on; ENB also drives the PMOS assist directly.
* VDD/VSS: the switch's supply (the boot capacitor recharges from VDD in every off phase).
* On: the main gate G sits at V(S) plus the boot capacitor's charge (0.87-0.92 VDD after sharing with
* the gate load), so the gate drive barely depends on the signal; the NMOS's remaining rise in
* resistance towards the top of the range (body effect, bulk on VSS: the kit has no isolated NMOS)
* is offset by a PMOS in parallel, which conducts only there.
* Off: G at VSS through the cascoded pull-down; the boot capacitor (bottom B to VSS, top T to VDD)
* recharges to VDD. In steady state no device sees more than about VDD between gate and channel; the
* cascode MK holds V(S) + Vtn drain-source while the switch is on (it conducts no current then).
* Bulk junctions (the main and sensing NMOS, MK's drain, the PMOS wells on T) see up to V(S) + VDD,
* reverse-biased.
* w: main switch width (l = 0.13u); nsw: 1 or 2 main switches on the same gate and terminals, drawn
* as one device with 2*nsw fingers of w/2. Every other device and the boot capacitor scale with
* k = w*nsw/10u, so boost, timing and the resistance's shape stay those of the 10u cell.
.subckt gs_bsw S D EN ENB VDD VSS w=10u nsw=1
.param k={w*nsw/10u}
.param lcb={w*nsw}
* Main switch: minimum length for the lowest resistance per gate capacitance; 10u gives 100-118 ohm
* (with the assist) at ss_cold, gate at V(S) + 0.96-0.99 V (target: under 300 ohm).
XM1 D G S VSS sg13_lv_nmos w={w*nsw} l=0.13u ng={2*nsw}
* PMOS assist, gate on ENB: conducts above about 0.55 V, where the bootstrapped NMOS is weakest
* (bulk at V(S) = 0.9 V raises its threshold). 6u per 10u brings the spread (max - min) / min of the
* resistance over 0.3-0.9 V from 40% to 18% at ss_cold (18% to 5% at ff_cold) without making the top
* end the lowest anywhere.
XMP D ENB S VDD sg13_lv_pmos w={6u*k} l=0.13u ng=1
* Boot capacitor: 10u x 20u per 10u of main width, about 300 fF (1.5 fF/um^2), about 10x the gate
* load on G/T (main gate, MC's gate, junctions: about 30 fF), for a gate drive of about 0.9 VDD.
* PLUS (top, Metal3) on the boosted node T, MINUS (Metal5, more coupling to substrate) on B, which S drives.
XCB T B cap_cmim w=20u l={lcb}
* Bottom-plate parasitic of the boot capacitor to substrate, not in the kit model: about 6% (estimate).
XPB B VSS cparasitic c={18f*k}
* Off phase: B to VSS; 1u per 10u discharges B in a few hundred picoseconds and keeps B's junction small.
XMB B ENB VSS VSS sg13_lv_nmos w={1u*k} l=0.13u ng=1
* Off phase: T to VDD while G is low; bulk on T (the higher end when on). 6u per 10u: besides
* recharging the capacitor, it holds T near VDD while MT first charges G at turn-on, so the bottom
* plate B, then floating, does not dip below VSS enough to overstress MXN/MXP (1.42 V peak at
* ff_cold with 6u, 1.46 V with 4u).
XMC T G VDD T sg13_lv_pmos w={6u*k} l=0.13u ng=1
* On phase: B to S through a device gated by the boosted gate, so B (and G) follow S while tracking;
* 2u per 10u keeps the tracking time constant of G near 50 ps.
XMS B G S VSS sg13_lv_nmos w={2u*k} l=0.13u ng=1
* On phase: T onto the main gate. Its gate X is taken to B (not VSS), so its |Vgs| stays near VDD.
* 2u per 10u: turn-on 0.54 ns at ss_cold; wider dips B further at turn-on (stress, see MC).
XMT G X T T sg13_lv_pmos w={2u*k} l=0.13u ng=1
* X: an inverter of EN referred to B. Pull-down to B: 1u per 10u pulls X fast for turn-on.
* Pull-up to VDD (off phase, holds MT off): 1u per 10u, so X rises quickly at turn-off and MT stops
* feeding the boot capacitor's charge into the falling gate.
XMXN X EN B VSS sg13_lv_nmos w={1u*k} l=0.13u ng=1
XMXP X EN VDD VDD sg13_lv_pmos w={1u*k} l=0.13u ng=1
* Turn-off: G to VSS through the cascode MK (gate on VDD: MO's drain stays below VDD - Vtn, and MK's
* gate-drain under VDD), then MO on ENB. MK 3u per 10u, MO only 1u per 10u: MO pulls N1 down no
* faster than MK can follow with G, which keeps MK's drain-source transient at 1.44 V at ss_cold
* (1.46 V with MO at 1.5u); the gate still falls within 0.21 ns at ss_cold.
XMK G VDD N1 VSS sg13_lv_nmos w={3u*k} l=0.13u ng=1
XMO N1 ENB VSS VSS sg13_lv_nmos w={1u*k} l=0.13u ng=1
.ends gs_bsw
