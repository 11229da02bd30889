# Design failures

Each entry: what failed, the cause, the fix (or the plan where the fix is not in yet).

## CMOS transmission gates have a dead zone at ss_cold
- What: a 1u/2u gs_sw measured 70 kohm at 0.55-0.6 V at ss_cold (1.08 V, -40 C), against 3.2 kohm at
  0.3 V, 2.4 kohm at 0.85 V and 5.1 kohm at 0.6 V at tt (DC sweep of the gate alone).
- Cause: with body effect, Vtn + |Vtp| of the sg13_lv devices at ss, -40 C exceeds the 1.08 V supply, so
  neither half of the gate conducts near mid-rail, where every signal switch of the MDAC sits (0.6 V common
  mode, 0.3-0.9 V swing).
- Fix: the first cut keeps transmission gates, sized wide (20u/40u input, 8u/16u loop switches); with
  them the step-1 residue still settles to 0.504 mV in 55 ns at ss_cold (settle row met). A bootstrapped
  NMOS switch (gs_bsw, gate at V(S) + VDD while on, Ron 100-118 ohm at ss_cold for 10u) is built and
  characterised (bsw_ron) but not yet in the converter; a converter run with it at tt gave the same codes
  as with transmission gates (max error 3 LSB before the comparator fixes), and its turn-on draws charge
  from its driven side (a 0.4 V common-mode dip when the output short closed), which needs care first.

## The co-simulated logic was silently absent
- What: a phase-generator run with d_cosim showed no boundary at all; ngspice printed only
  "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 5/0".
- Cause: d_cosim's sim_args named the Icarus image without its .vvp ending.
- Fix: the decks name build/logic/gs_logic.vvp in full. A converter bench with no logic produces no DONE,
  and tools/gsmeas.py then fails the run rather than reading codes.

## Phase generator stopped with 'timestep too small'
- What: gs_phase alone, fed by an ideal supply with unloaded outputs, stopped at 20 ns.
- Cause: ideal supply and unloaded driver outputs (zero-capacitance nodes switched by large inverters).
- Fix: the benches feed supplies through 1 ohm, as the bench conventions say, and every driver output sees
  its switch gates and an estimated wire load.

## Comparator offset sigma 10.1 mV on the first cut (gs_cmp)
- What: 30 mismatch samples at tt gave sigma 10.1 mV against the 10 mV design target.
- Cause: at the +-125 mV threshold the higher-gate device of each side carries most of the current, so
  the input-referred sigma is about 2 sqrt(2) sigma(Vt) rather than 2 sigma(Vt); the latch pair added about
  4.6 mV (found by switching mismatch on one device group at a time).
- Fix: input devices 4u/0.55u (ng=2), latch NMOS 2u/0.3u and PMOS 2u/0.2u: 8.08 mV over 30 samples.

## Comparator bench decisions depended on the time since the last decision (cmp_offset)
- What: a single decision taken from the operating point read about 0.7 mV off at ss_cold.
- Cause: the StrongARM's floating source node precharges to a level that depends on the time since the
  previous evaluation.
- Fix: the bench clocks twice at 64 MHz per trial and reads the second decision.

## ngspice control-language traps in the benches
- What: bench searches took wrong branches and left stray files; `max(a,b)` was undefined.
- Cause: `>` and `<` inside `let`/`if` are output redirection in ngspice's control language; a vector
  named `le` collides with the less-or-equal operator.
- Fix: `gt`, `lt`, `and`, `or`, `vecmax`/`vecmin`, and no vector named after an operator.

## Bootstrapped switch: resistance spread and device stress (gs_bsw)
- What: first cut spread 38% at tt and 70% at ss_cold over 0.3-0.9 V; 1.55-1.58 V across a device at
  turn-on at ff_cold; 1.46-1.52 V across the pull-down cascode at turn-off at ss_cold; the boot capacitor
  came out 603 fF instead of 300 fF.
- Cause: body effect of the main NMOS (bulk on VSS, no isolated NMOS in the kit) with a 150 fF boot
  capacitor; the floating capacitor bottom dipping below VSS at turn-on; the pull-down device dropping the
  cascode source faster than the gate falls; `w` inside the capacitor's `l={w*nsw}` resolved to the
  capacitor's own w.
- Fix: 300 fF boot capacitor and a 6u PMOS assist (spread 18% at ss_cold); the recharge device at 6u holds
  the capacitor top at VDD (1.42 V peak); pull-down 1u against a 3u cascode (1.44 V); a subcircuit
  parameter for the capacitor length.

## Amplifier: CMFB on the first-stage loads was positive feedback (gs_ota)
- What: the first CMFB closed on the stage-1 loads latched the output common mode.
- Cause: two inversions from the stage-1 loads to the output make that loop positive.
- Fix: CMFB2 senses the outputs and steers the stage-2 PMOS sources; CMFB1 senses the stage-1 outputs and
  steers the stage-1 loads.

## Amplifier reset drove VCM with up to 150 uA (gs_ota, gs_core)
- What: in a converter run at tt VCM (1 kohm bench source) sat at 0.72-0.75 V instead of 0.6 V during reset;
  the amplifier outputs came out of reset near the supply and the residues of the first conversion were
  20-25 mV off per step.
- Cause: while RST_N was low both gs_ota (its CMFB sense nodes) and gs_core (reset switches) tied the
  amplifier outputs to VCM while the CM control was forced to its nominal bias; the output stage imbalance
  flowed into VCM.
- Fix: gs_core's reset only shorts the outputs together; gs_ota's CMFB sense capacitors sit behind switches,
  on their references during CMRST and on the outputs otherwise, with break-before-make ordering from a
  delayed copy of CMRST. VCM now carries about 3 nA during reset.

## Amplifier crossover below 45 MHz at the slow corners (gs_ota)
- What: loop crossover 37.7 MHz at ss_cold and 43.0 MHz at ss_hot (phase margin 70-94 deg).
- Cause: Miller capacitor of 0.4 pF sized for margin at tt.
- Fix: 0.27 pF: 46.2 MHz and 61.7 deg at ss_cold, 52.2 MHz and 79.4 deg at ss_hot.

## Open: steady output common-mode error of the SC CMFB (gs_ota)
- What: the output common mode settles 7.6 mV above VCM at tt and 28 mV above at ss_cold, so the startup
  row's 5 mV window is never reached (startup t_us = 24.1 us at tt, 1 us ramp).
- Cause: a switched-capacitor CMFB without an integrator leaves an error equal to the difference between the
  control voltage that the stage needs and its nominal bias; CMFB1's replica reference is about 15 mV off,
  and the control node's 0.5 pF of gate against 160 fF of sense capacitors multiplies the offset at reset
  release.
- Fix: not in yet. Candidates: a replica that gives the needed control voltage within 1 mV at every corner,
  larger refresh than sense capacitors, or a low-capacitance control node.

## Comparator decisions wrong by up to 150 mV inside the converter (gs_phase, gs_core)
- What: in conv_dc at tt the lower comparator reported "above -125 mV" for residues down to -260 mV; three
  residues left the +-VREF range and one level converted 4 LSB off. Alone, with its inputs behind 1 kohm and
  1 pF, the comparator was right.
- Cause: two things. The comparator input and threshold muxes were blanked by P2 while the comparators
  evaluated, so their inputs floated; and even driven, a bare input node (about 40 fF) takes the StrongARM's
  kickback (cip/cin moved by 50-150 mV), which moved the lower comparator's trip point to about -270 mV.
- Fix: the muxes change only at the end of the comparator clock pulse (flops on dl in gs_phase), the mux
  switches are 4u/8u, and each comparator input carries 0.5 pF (trip within about 10 mV of -125 mV alone).

## Reference ladder current showed as converter gain error (gs_core)
- What: step-1 residue 481.7 mV for +0.49 V in (480 mV ideal); the DC levels showed a 0.3-0.5% gain error.
- Cause: 12.5 uA through the 5 kohm-segment rppd ladder flowed through the 50 ohm REFP and REFN sources
  and lowered VREF by 1.25 mV.
- Fix: rhigh ladder of 50 kohm segments (1.25 uA), 1 pF on each tap.

## conv_sine could not pair codes with sampling edges (tools/gsmeas.py)
- What: the post script stopped with "no single CLKS edge 437.5 ns before DONE".
- Cause: DONE rises at the falling CLKF edge in c27, 429.7 ns after the sampling edge, not at c28.
- Fix: the sampling edge is the one CLKS edge 420 to 440 ns before DONE.

## Settle with four runs in one deck lost its logic (benches)
- What: after the first `reset`, ngspice printed "This VVP simulation has already run and can not be reused"
  and the co-simulated logic was absent from the three later runs.
- Cause: d_cosim's Icarus image runs once per ngspice process.
- Fix: settle (and power) are command benches that start one ngspice process a run (tools/settle.py,
  tools/convdeck.py); their runner fails on that message.

## Extracted amplifier missed its phase margin at ss_cold (layout/gs_ota_core.tcl)
- What: ota_pm on the extracted cells was 49 deg at ss_cold (61.8 deg on the schematic), and still 53.9 deg
  with every extracted wiring capacitor taken out.
- Cause: two things. The stage-1 loads XMLP and XMLN (one 6u finger each) were drawn as two 3u fingers for
  interdigitation; LVS merges them, but the narrower fingers run at another threshold and moved the bias
  (the schematic with the same split gave 53.6 deg). And the first floorplan, a 156 um wide passives row,
  ran O1P, O1N and the outputs on long adjacent tracks and spines (O1P-O1N 45 fF, O1N-OUTN 31 fF).
- Fix: every unit keeps the schematic's finger width (w/ng), the loads stay whole; the tall bias
  resistors and capacitors moved to a row of their own at the top, signal tracks and spines alternate
  with supply and bias nets, spines 1.4 um apart. Extracted: 58.5 deg at ss_cold.

## amp_ac operating point not solved on the extracted netlists (signoff/gs_ota.toml)
- What: at ss_cold (and tt before the floorplan change) the third operating point of amp_ac failed gmin
  and source stepping; the transient fallback settled 13 dB below the open-loop gain, and the common-mode
  crossover measure found nothing.
- Cause: the sparse solver's pivot choice on the extracted netlists (the same circuit, devices in another
  order); more Newton steps, gmin or source steps did not help.
- Fix: pivrel=1e-2 in the configuration's options; all three operating points then match the schematic's
  gains within 0.1 dB.
