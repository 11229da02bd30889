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
- Later: the bootstrapped switch and its bench were removed, because it put 1.42 to 1.58 V across 1.2 V
  devices and the specification asks for transmission gates. The input gates now have their PMOS wells on
  VCM, which carries them through the dead zone (see "dc_levels at ss_cold: three attempts" below).
- Later still: every figure above came from single fingers up to 80 um wide, far outside the model's 10 um
  a finger. Fingered, the dead zone is much milder, and the input gates are plain gates with their wells on
  the rails again (see "The input gates on fingered devices" below).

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

## Converter offset about 2 Vos with one residue polarity (gs_core, gs_phase, gs_logic)
- What: with the residue amplified straight in every step, each step adds the amplifier's output offset
  (about 2 Vos) to a residue that the next step doubles, so the converter's input-referred offset is about
  2 Vos; with the input pair as sized, about 2 LSB sigma, and a third of parts would miss the untrimmed
  2 LSB.
- Cause: the offsets of all nine steps add with the same sign as the signal they ride on.
- Fix: the residue's polarity is reversed once. Set B takes step 1's output crossed (four transmission
  gates on its bottom-plate side, used in step 1 only), step 2's DAC select is negated (two mux cells in
  front of set B's decode), and gs_logic negates D3 to D10. From step 2 on the stored residue is -V(k+1)
  and each later step's offset cancels the doubled one, leaving 2 Vos/512 at the input. gs_phase finds
  steps 1 and 2 itself, as the first and second states after sampling, so the IP's ports stay as they were.

## Set B kept the previous conversion's residue (gs_core, gs_phase)
- What: set B was never cleared; it joined the output at step 1 still holding the residue it took in
  step 9 of the previous conversion (about 1.1 pF of the 1.7 pF load), so step 1 started from a level
  that depended on the previous input.
- Cause: no switch of set B was on between step 9 and step 1.
- Fix: while set A samples VIN (and in reset) set B's top plates sit on VCMI, shorted together, and its
  bottom plates are shorted P to N, so it joins step 1 with zero differential charge.

## The polarity reversal left about 0.35 Vos at the input (gs_core, gs_phase)
- What: with the reversal built, the first conv_offset run at tt (10 mismatch samples) gave mean
  -0.15 LSB, sigma 0.59 LSB, two samples at -1.1 LSB; an amplifier offset of 2 mV added in series with
  one input (a scratch copy) moved the figure by 0.71 LSB, against 5.0 LSB with one polarity and about
  0.01 LSB expected.
- Cause: the per-step output offsets read from the residues were equal in steps 2 to 9 but about 30%
  larger in step 1. The amplifier reset leaves the amplifier inputs at VCMI before step 1, while every
  later step finds them at the previous step's virtual ground; the input pair's gate capacitance (about
  0.7 Cf) then adds (Cp/Cf) Vos to step 1 alone, which reaches the input halved. A smaller share came
  from offsets that differ between steps on set A and on set B (about 0.5 mV at the output, weighted 1/3).
- Fix: the amplifier inputs are shorted together and to VCMI inside every blank (d2 to dwa), so every
  step starts from the same charge there and that share cancels too; on the sample with the largest
  offset the step-1 excess fell from 1.8 mV to 0.3 mV and the figure from -1.08 to -0.33 LSB. Over the
  10 samples at tt: mean -0.01 LSB, sigma 0.22 LSB (mean +- 3 sigma from -0.67 to +0.65 LSB).
## Output common mode not held in reset nor through a conversion (gs_ota, gs_phase)
- What: on the first cut the output common mode sat at 0.79 V in reset and drifted to 0.51-0.63 V (tt) and
  0.41-0.57 V (ss_cold) inside a conversion; one side fell to 0.13 V at ss_cold.
- Cause: the reset held the CMFB capacitors at their nominal charge with the sense switches open, so the
  loop was open for the whole reset. Once that was fixed, the stage-1 CMFB was the next error: near 0.43 V
  its refresh switches conduct through their NMOS alone, and their channel charge on 40 fF capacitors held
  the stage-1 common mode 20 to 45 mV off, drifting over a conversion (output 60 mV low at step 9, tt).
- Fix: gs_phase clocks the CMFB from CLKF while the amplifier is in reset (RST_N low included) and at
  every step boundary during a conversion; the precharge is a pulse of 60 to 125 ns at the start of
  a reset (an RC timer on RST_N). CMFB1 capacitors 160 fF. conv_dc, output common mode at every step
  end within 13.5, 13.0 and 15.6 mV of VCM at tt, ss_hot and ff_cold, each side 0.36-0.86 V.
- Open: at ss_cold the common mode dips by about 30 mV while the class-A second stage slews, and the
  13.7 MHz common-mode loop does not recover it within the short steps: steps 1 to 5 end within 30 mV,
  steps 6 to 9 reach 32 to 58 mV below VCM (sides stay within 0.32-0.82 V), and the reset that follows
  starts the next conversion up to 25 mV low.

## CMFB refreshed on every CLKF cycle disturbed the residue (gs_phase)
- What: refreshing the CMFB on every CLKF cycle inside the steps too held the common mode within 10 mV at
  tt, but the step 1 to 4 residues were still moving by up to 6 mV in the last 4 ns of their steps.
- Cause: a refresh inside a step reconnects CS2, charged to VCM - BP, to outputs that carry the residue,
  which kicks the differential output, and the loop must settle again before the step ends.
- Fix: inside a conversion the CMFB is refreshed at the step boundaries only (CMCK = P2 | CLKF & ARST);
  with it every residue is still to 0.01 mV over the same 4 ns.

## Reset left the amplifier outputs apart (gs_ota, gs_core)
- What: in the sampling phase the outputs stayed 26 to 111 mV apart at tt and up to 274 mV at ss_cold.
- Cause: the output short alone fought the stage-1 difference the last step left on the high-impedance
  stage-1 outputs, which the second stage amplified; at ss_cold that short also sat in the gates'
  mid-rail dead zone.
- Fix: the stage-1 outputs are shorted too in reset (4u/8u, near 0.45 V where the NMOS still conducts at
  ss_cold), and the output short is 8u/16u. conv_dc, outputs apart at the sampling edge: 0.00 mV at tt
  and ff_cold, 0.33 mV at most at ss_hot, 0.06 mV at ss_cold (1.5 to 4 mV with a 4u/8u output short).

## Amplifier gain at the swing ends 66.7 dB at ss_hot (gs_ota)
- What: amp_gain at ss_hot 66.71 dB at +-0.5 V differential output, against 66 dB and the 1 dB margin for
  extraction.
- Cause: the NMOS cascode bias left the stage-1 loads 0.21 V of drain-source voltage against a vdsat of
  0.24 V at ss_hot.
- Fix: VCN raised by about 35 mV (47 kohm): 67.6 dB at the swing ends at ss_hot with the larger CMFB1
  capacitors (wider loads instead lowered the phase margin at ss_cold from 62 to 54 deg).

## dc_levels 30 LSB off at ss_cold: set A does not track the input (gs_core, set A switches)
- What: at ss_cold +0.128, +0.2002 and -0.128 V convert 16, 30 and 15 LSB off while +-0.45, -0.3301,
  +0.3 and -0.0001 V are right; the step-1 residue of +0.2002 V is -158 mV where its decision gives
  -99.6 mV. The same level converted first after reset gives -98.2 mV.
- Cause: the input sampling gates (20u/40u) sit in the mid-rail dead zone for an input side between about
  0.62 and 0.72 V at ss_cold. Set A's bottom plates track the input only during the 62.5 ns sampling phase
  and start from where the previous conversion left them: at the sampling edge of +0.2002 V the plates
  hold 170.4 mV (the 0.70 V side at 0.6705 V, settling with about 44 ns), and of +0.128 V 112.8 mV. At
  +0.3 V and beyond the PMOS conducts; at -0.0001 V both sides lag alike. The amplifier's common mode and
  reset are not involved (its outputs are within 2 mV of each other at the sampling edge).
- Fix: not in this change (the set A switches). Candidates: wider input gates, with their gate drive and
  the tracking distortion budget of the input checked again.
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

## Startup never reached the 5 mV window; its bench still costs 18 CPU-minutes a corner (benches)
- What: startup t_us = 24.1 us at tt (the window was never reached), and the bench took 24 CPU-minutes a
  corner.
- Cause: the output common mode sat 8 to 28 mV from VCM with the CMFB refreshed but its loop held open
  in reset; the bench simulated 115 us with a 4 ns step cap.
- Fix: with RST_N low the CMFB now regulates from CLKF; the bench runs with RST_N low, the CMFB clock as in
  the converter's reset and the precharge timer of gs_phase, and ends 3 us after the ramp (a case not
  settled for its last microsecond prints no t_us). t_us is 0.16 us at tt and 3.6 us at ss_cold (100 us
  ramp, CM inside the window 6 us before the ramp ends).
- Open: the row still misses at ss_hot (t_us = 10.03 us: the settled common mode is 4.87 mV above VCM and
  enters the window only as the 100 us ramp ends) and at ff_cold (6.2 mV below VCM, never inside, no
  t_us). This is the steady error of the switched-capacitor CMFB2, the control voltage the stage needs
  minus its nominal bias BP: from the operating point with both CMFB loops at their switched-capacitor
  steady state, -2.8, +2.3, -4.7 and -7.3 mV at tt, ss_hot, ss_cold and ff_cold. Its spread over the
  corners (about 11 mV) is larger than the window, so a common shift cannot close it; a reference that
  follows the stage-2 PMOS drain voltage (1.32 V at ff_cold leaves it 0.23 V more than the BP diode) or
  an integrating loop is needed. Larger refresh capacitors do not move it (CS2 = 120 fF with CC2 = 40 fF:
  -5.7 against -6.2 mV at ff_cold).
- Open: 18.3 to 18.5 CPU-minutes a corner (tt, ss_cold), against about 3. The two 100 us ramps are nine
  tenths of it: 6600 cycles of the 64 MHz refresh clock a case at about 80 ms a cycle (the edges force
  about 30 time points a cycle). A shorter bench needs the clock or the ramp shortened, which changes
  what the row shows.

## dc_levels at ss_cold: three attempts on the input gates (gs_core)
- What: with the common mode and the reset fixed, +0.128, +0.2002 and -0.128 V still converted 16 to 34
  LSB off at ss_cold, as above.
- Cause: a DC sweep of one 20u/40u gate at ss, 1.08 V, -40 C gives 90 ohm at 0.3 V, 14 kohm at 0.6 V and
  72 kohm at 0.64 V: with its bulk on VDDA the PMOS needs more than the 0.64 V it gets, and the NMOS sits
  at its threshold, so 1.1 pF of set A settles with about 80 ns in a 62.5 ns sampling phase.
- Attempt 1 (first cut): 20u/40u gates, bulks on the rails: 39 LSB, and 30 to 34 LSB once the common mode
  and the reset were fixed.
- Attempt 2: 60u/120u gates, bulks on the rails: 35 LSB. Three times the width leaves about 25 kohm in the
  dead zone, still 2.3 time constants in the sampling phase.
- Attempt 3: 20u/40u gates with the PMOS n-wells on VCM instead of VDDA: 1 LSB at ss_cold. The PMOS then
  sees little or no body effect over the input range and conducts through the dead zone. Its source and
  drain junctions are forward-biased by at most 0.3 V (an input side at 0.9 V), which leaks pA, and VCM
  takes the wells' gate coupling at each sampling edge on its 3.8 pF decoupling.
- Later: these three attempts ran single-finger gates of 20 to 60 um, outside the model's range, so they
  say little about the circuit. The gates are now fingered, with their wells on VDDA.

## The logic alone on transistors stops at reltol 1e-3 (tools/power.py)
- What: the power bench's run of the synthesised logic on kit-cell transistors stopped with 'timestep too
  small' at node vddd, about 0.5 ns after a falling CLKF edge, at reltol 1e-3 and 3e-4 (gear or trap,
  with or without the supply's decoupling capacitor, with rshunt, with a stronger clock inverter); without
  the 1 ohm supply resistor it ran the first 0.35 us at 1e-3 (not tried further, since the bench's supplies
  come through 1 ohm); at 1e-4 it took 38 minutes for 1.77 us.
- Cause: not found; the converter itself, with the same kit cells in gs_phase, runs at 1e-3.
- Fix: the logic runs at 1e-4 with an explicit 1 ns step limit and starts 0.625 us later than the
  converter (its own reset needs a few cycles); 14.5 minutes, the same total_mw to four digits.

## The amplifier's planted fault stopped biting once the amplifier was drawn (tests/faults)
- What: the Miller capacitors moved onto the stage-1 outputs in spice/gs_ota_core.spice no longer changed
  amp_pm, because every bench now simulates the extracted layout, not that schematic. The same slip drawn
  in the layout script left amp_ac without an operating point (a crash, which catches nothing).
- Fix: the planted amplifier fault is a slip in the layout's device table (nulling resistors 2 um instead
  of 20 um long): amp_pm falls to 38 deg at ss_cold and 51 deg at ff_cold on the extracted netlist.

## The model's codes all unknown once unknown levels were caught (model/gs_analog.sv)
- What: after the model learnt to hand unknown comparator levels to gs_logic when a captured phase level
  is unknown, every code of every conversion came out unknown.
- Cause: in Icarus 13, $isunknown of a concatenation of known bits returns 1.
- Fix: the test is a reduction XOR compared with 1'bx.

## Model ramp histogram: one wild code every 488 conversions (model/gs_model_tb.sv)
- What: the first ramp histogram of the model gave DNL +0.89 LSB at codes 256 and 767, and the first SNDR
  sweep 34 to 37 dB; 32 conversions of 16384 read 256, 512 or 767 whatever their input.
- Cause: the run bench made CLKF from relative half-period delays. Half of 15.625 ns rounds to the 1 ps
  precision, so CLKF ran 1 ps a cycle slow and slipped a whole cycle against CLKS every 488 conversions;
  the conversion at the slip found its c0 a cycle off, as it would in the circuit.
- Fix: every CLKS and CLKF edge is scheduled from its own absolute time: DNL -0.31 LSB, SNDR 61.0 dB
  at the model's typical values. logic_tb already timed CLKF edges from absolute times.

## The model's amplifier deck found no operating point (benches/model_amp.sp)
- What: the MDAC-state deck of the model's block simulations (amp_ac's servos around a fuller step-1 load:
  set B crossed, the open reset and clear switches, the comparator input switches and both gs_cmp) failed
  gmin and source stepping at tt; the transient operating point that ngspice fell back on held the output
  1 to 120 mV off its target, and the step transients then stopped with 'timestep too small'.
- Cause: the comparators' SR latches have two stable states, and with the top-plate switches in series the
  amplifier inputs carry more junction leakage than 1 Tohm from the servo can hold at its gain of 1000.
- Fix: the comparators are their input capacitance (0.5 pF behind the switch plus about 12 fF of gates),
  and the input servos drive through 1 Gohm. Their sources follow the inputs, so the resistors carry only
  the servo's filtered DC and the AC and transient results do not see them; their noise at the summing node
  is about 4 uV at the output against 380 uV in all. The operating point now converges by dynamic gmin
  stepping in under 2 s.

## The model's step response ran at the swing's end (benches/model_amp.sp)
- What: the first slew rate read 75 V/us, with the large step going from -0.5 V to -1.0 V differential.
- Cause: the gain loop left the output servo's target at its last value (-0.5 V) for the transients.
- Fix: the target is set back to 0 V before the steps, so the small step sits at mid-scale and the large one
  moves from 0 to -0.5 V, the largest move of step 1.

## SNDR from the model misses 56 dB at both slow corners (model bench)
- What: sndr_db is 59.21 at tt and 59.79 at ff_cold but 55.74 at ss_hot and 40.26 at ss_cold (sndr_fast_db
  54.37 and 38.33 there), on a 4096-conversion sine of 995.6 kHz at 0.49 V peak.
- Cause: set A's tracking delay through the input gates. One 20u/40u gate with its PMOS well on VCM has 58
  to 223 ohm over the input range at tt, but at ss_cold 125 ohm at 0.35 V, 10.3 kohm at 0.6 V and 13.3 kohm
  at 0.65 V (1.25 kohm at 0.6 V at ss_hot). On a ramp of the sine's zero-crossing slope the delay is 7.72 ns
  at zero against 1.20 ns at +-0.4 V at ss_cold (1.79 and 1.15 ns at ss_hot), and that spread is the
  distortion: with the delay held flat at 1.2 ns the model gives 58.2 dB at ss_cold and 58.4 dB at ss_hot.
  The amplifier's noise costs about 1 dB at ss_hot.
- Fix: not made yet. The input gates (gs_core with gs_sw) must meet their budget of on-resistance spread
  times capacitance within 0.1 ns at ss_cold.
- Later: met with fingered gates, 58.21 dB at ss_cold (see "The input gates on fingered devices" below).

## The model's DC levels stopped at the model bench's delay check (conv_dc)
- What: at ss_cold the model run of conv_dc's eight levels stopped with "a tracking delay beyond 5 ns looks
  back past the sine's fine steps" (the fitted delay at zero is 5.03 ns), after 16 CPU-minutes of transistor
  runs whose figures were printed only at the end and so were lost.
- Cause: the model's bench checks the delay for DC levels too, where the input is held for 480 ns before
  its sampling edge and the delay has no effect.
- Fix: conv_dc prints the transistors' figures first, and runs the model on the levels with the tracking
  delay set to zero (with the noise, which the transistor runs do not have either).

## The output common mode's steady error: a tracking reference for CMFB2 (gs_ota_cmfb)
- What: on the extracted amplifier the output common mode settled 8, 22 and 36 mV above VCM at tt, ss_hot
  and ss_cold with RST_N low, so startup gave no t_us there.
- Cause: a switched-capacitor CMFB is a level shifter. Refreshed to (VCM, BP) it leaves the output off by
  what stage 2 needs on VCM2 minus BP, times 1 + Cp/Cs for the bottom-plate parasitic. After extraction the
  stage-1 common mode sits 6 to 20 mV lower (CMFB1's parasitic does the same to its own error), stage 2
  sinks less, and VCM2 has to sit 5 to 20 mV above BP. Cp on the B plates is 65 fF against Cs = 80 fF.
- Attempt 1: refresh CS2 to a store BPR that a 100 fF capacitor moves towards the sampled VCM2. A passive
  store does not integrate, since CS2's refresh takes its charge back out of BPR; from the 1 us ramp the
  loop held both outputs at 0 V with BPR pumped above VDDA.
- Attempt 2: the same with a PMOS five-transistor follower between the store VS and BPR. At ss_cold the
  pair has no headroom once VS rises, the follower cannot sink, and the same latch came back.
- Attempt 3: an NMOS-input follower whose PMOS mirror runs at the BP diode's density (at L = 2u its drains
  sat lower and BPR was 5 mV under VS), and 2.5u/3.5u gates on the island side, whose injection pushed the
  common mode +6.7 mV with 2u/4u and -8.7 mV with 3u/3u. In reset the extracted output common mode now
  settles within 0.6 mV of VCM at all four corners (1 us ramp, 5 to 6 us).
- Open: inside a conversion the common mode at step ends still reaches 45 mV at tt (35 mV before). Stage 2
  is class A, so the current its drivers sink grows with the square of the differential swing, and a
  level-shifting CMFB passes the change in the needed VCM2 to the output within the step. The store
  follows VCM2 sampled just after each step boundary, where the comparators' kickback and the switch edges
  disturb the common mode by 5 to 14 mV, so it creeps by about 1.3 mV a boundary.
- Attempt 4: the sense capacitors taken off the outputs at the CLKF fall before each boundary, a
  clean sample. The creep went, but the common mode sat +16 to +25 mV at the disconnect in later
  conversions and -54 mV in the first one (the square-law term above), with a further 4.5 mV injection
  step: 52 mV at tt. Undone.
- Attempt 5: the store fed at the reset refreshes alone (a separate clock CLKF & ARST for its transfer
  switch), so it learns only where the common mode is undisturbed, and a 10 uA follower tail (5 uA could
  not sink the charge that CS2 pumps while an output sits 0.6 V off). Reset state still within 1.2 mV of
  VCM at ss_cold, but conv_dc gave 47 mV at tt and 117 mV at ss_cold, where the first conversion after
  the short reset starts 117 mV below VCM and recovers by about 20 mV a conversion (out_low 0.276 V).
- Result: the tracking reference is taken out again; gs_ota_cmfb is back to CS2 refreshed to (VCM, BP), and
  out_cm and startup stay open. A common-mode loop with gain inside the step (a CMFB amplifier, or
  stage-2 drivers at a larger overdrive) is what both rows need. A review of the change by reading found,
  besides the above: CT on VCM2 raises the output's sensitivity to the store's lag by 1.35x; every reset
  put the store back to BP; the follower's mismatch (sigma 2.6 mV, 40 seeds at tt) sits outside the loop;
  and a 0.7 ns step-boundary refresh settles 23% at ss_cold (doc/design_review.rst, CRM1 to CRM6).

## amp_ac lost its operating point with the CMFB reference in the circuit (benches/amp_ac.sp, undone)
- What: with the follower and the store VS in gs_ota_cmfb, one of amp_ac's three output points found no
  operating point at tt or ss_cold, or found a false one (VS near VDD, 426 deg "phase margin").
- Cause: the integrating loop ties the output common mode to VCM through a steep path, which is singular
  where the amplifier saturates during the search; a servo on VS let the search stop with the servo unmet.
- Fix: each output point starts from the one before (the target is a source that the control section
  steps, no reset between them), VS is held at VCM2 by 1 nS, the VCM2 servo keeps a twentieth of the old
  fixed-BP term (at most 2 mV on the output common mode), and the follower's tail and bias get a guess.
  The bench went back to its earlier form with the circuit.

## The input gates' tracking delay at the slow corners (gs_core, model bench)
- What: the model's SNDR missed 56 dB at ss_hot (55.7 dB) and ss_cold (40.3 dB), from the spread of set A's
  tracking delay over the input range (see the model bench's note above).
- Attempt 1: 20u/40u gates, PMOS wells on VCM: 55.7 dB at ss_hot, 40.3 dB at ss_cold.
- Attempt 2: the model bench's tracking deck with 80u/160u gates: 58.3 dB at ss_hot, 44.9 dB at ss_cold;
  with 320u/640u, 50.9 dB at ss_cold (t2 of the fitted delay from -14.8 to -6.9 ns/V^2). Wider gates add
  junction capacitance on VIN behind the 500 ohm source, whose own level dependence takes over.
- Attempt 3: 40u/80u gates in the converter (drivers inv_8 and inv_16): 57.4 dB at ss_hot.
- Open: at ss, 1.08 V and -40 C both devices of a gate near 0.6 V sit at or below threshold, so a CMOS
  transmission gate's resistance there is exponential in the level; the delay spread that 56 dB needs
  (about 0.4 ns, against 6.5 ns now) was not reached with any width.
- Later: every width here was one finger, outside the model's range, and the dead zone these runs show is
  mostly the model's. See "The input gates on fingered devices" below.

## Two crossings break the amplifier (make crossings)
- What: at ss, 1.08 V, -40 C with bcs passives amp_pm is 51.5 deg against 55 (crossover 56 MHz, 45 MHz with
  wcs passives at ss_cold), and the model's SNDR is 44.5 dB. At ff, 1.08 V, 85 C the open-loop gain is 56.8
  to 58.3 dB and the common-mode loop's gain is barely above one (its crossover measure lands at 51 Hz).
- Cause: for the first, the smaller bcs capacitors (Miller capacitors and the MDAC load) raise the
  crossover while the second pole stays where the slow devices put it. For the second, not found yet: a
  device of the output stage or its CMFB leaves saturation when low thresholds at 85 C meet 1.08 V.
- Fix: not made. Both stay on the pending list; conv_dc at the crossings was not run.

## The output common mode's step-end error was creep, not the class-A square law (gs_ota, gs_ota_cmfb)
- What: on the schematic at tt, conv_dc's common mode at the step ends fell by about 2.3 mV a step, from
  +5 to +7.5 mV at step 1 to -11 to -13 mV at step 9, in every conversion alike (the mid-scale level, whose
  outputs stay within 0.565-0.617 V, as much as the full-scale one): out_cm 13.0 mV.
- Cause: a DC sweep of the amplifier closed around its feedback at the CMFB2 switched-capacitor steady
  state gives an output common mode of -2.8, +2.3, -4.7 and -7.3 mV at tt, ss_hot, ss_cold and ff_cold,
  and moves it by less than 1.5 mV over -0.6 to +0.6 V differential, so the swing term is small. The
  drift came from the refreshes at the step boundaries: CMFB1's stored charge moved the stage-1 common
  mode up by about 1.7 mV a boundary (405 to 422 mV over a conversion) while VCM1 stayed put, stage 2 sank
  more, and the gainless CMFB2 passed that to the output almost one for one.
- Fix: both CMFBs are refreshed only while the amplifier is in reset (CK and RSTG inside gs_ota). With
  that alone the stage-1 common mode held within 0.5 mV from step 1 to step 9, but the output sat +10 to
  +20 mV off, the static error of the gainless CMFB2.

## A gainless CMFB2 leaves the static error (gs_ota_cmfb)
- Fix: VCM2 is now only a switched-capacitor sense node (BP plus the output common-mode error) on the gate
  of a five-transistor error amplifier (NMOS pair against BP, tail 0.45 uA from IB), whose output VG2
  drives the stage-2 PMOS sources. CF (80 fF a side) couples the outputs straight onto VG2 as the fast
  path, so the loop is proportional above about 6 MHz and integrating below. amp_ac on the schematic:
  cm_pm_deg 98.5 at tt and 91.9 at ff_cold (crossover 10.6 and 12.6 MHz), amp_pm 80.6 and 74.6 deg, gain
  77.5 to 82.9 dB.
- Failure on the way: with the stage-2 gates' old clock and its complement on the CMFB2 switches, the
  reset-state common mode (startup bench, 1 us ramp) was +39.5 mV at tt with 2u/4u B-plate switches, and
  +13 to +14 mV at ff_cold whatever the B-plate switch sizes (0.3u/0.3u, 0.3u/0.15u, 0.15u/0.3u). The
  waveforms showed the sense node dragged 8.6 mV at each refresh edge: the plate switch to the sense node
  and the one to BP were on together for an instant. Non-overlapping refresh and sense phases (two kit
  NOR gates with inverter delays in gs_ota) brought it to -1.2 mV at tt, -1.3 mV at ff_cold and -1.0 mV
  at ss_hot, with B-plate switches of 0.3u/0.3u.
- Open: at ss_cold the reset-state common mode reads -8.3 mV (startup's 1 us case prints no t_us). It is
  a 64 MHz ripple of about +-8 mV, read at its low end: CMFB1's refresh moves VCM1 by 24 mV each cycle
  (its switches take one clock and its complement, and sit near 0.43 V in the slow devices' dead zone),
  the stage-1 common mode jumps 5 mV and stage 2 follows. CMFB1 needs the same non-overlapping phases,
  which takes two more ports on gs_ota_core and its layout.
- Open: amp_ac found no operating point at ss_hot and ss_cold with the new cell (transient op, timestep
  too small). The cause is the non-overlap pair of NOR gates in gs_ota: in a scratch copy of the ss_hot
  deck with the two NORs replaced by plain inverters (phases overlapping, as in the step state) the point
  solved and gave gain_db 68.97 to 70.99, pm_deg 82.2 and cm_pm_deg 99.4. The pair needs a nodeset or a
  form without the cross-coupling before it can stay; the same missing point probably broke the model's
  amplifier deck at ss_cold (agree_lsb 24).
- Open: the drawn gs_ota_cmfb has the old ports (no VG2, IB, CKS, CKSB), so every bench that uses the
  extracted cells stops at the instance until layout/gs_ota_cmfb.tcl is redrawn. benches/model_amp.sp
  still holds VCM2 with its servo, which stays correct (VCM2 = BP + output common mode - VCM), and VG2 is
  set by the error amplifier; conv_dc's model run at tt went through with it (agree_lsb 1).
- Figures (schematic, conv_dc at tt): out_cm_mv 6.11 (13.0 before), the step ends within -2.9 to +6.1 mV
  with no drift along the conversion, out_low_v 0.3976, out_high_v 0.8021, reset_mv 0, max_err_lsb 1,
  agree_lsb 1; 12.2 CPU-minutes.
- Open (schematic, conv_dc at ss_cold): out_cm_mv 53.2 (45.7 extracted before), with step ends from -53 to
  +28 mV that jump from step to step rather than drift, out_low_v 0.3379, out_high_v 0.8204, reset_mv
  0.16, max_err_lsb 0, and agree_lsb 24, the model's block simulations most likely meeting the same
  missing operating point as amp_ac; 12.6 CPU-minutes. The common-mode loop at ss_cold is not
  characterised (no amp_ac figure there), and the CMFB1 ripple above is a suspect. The change is not
  fit to keep as it stands at ss_cold.
- Result: the error amplifier, the reset-only refresh and the non-overlapping phases are kept out of the
  design for now (gs_ota and gs_ota_cmfb are as before, CMFB refreshed at step boundaries and in reset):
  they miss at ss_cold, leave amp_ac without an operating point at both slow corners, and the drawn cell
  would need redrawing. What stands is the diagnosis: at tt the step-end error is CMFB1's creep at the
  boundary refreshes plus CMFB2's static error, not the swing. Next: the same non-overlapping phases on
  CMFB1 too, the non-overlap pair in a form with a defined operating point, then the layout.

## conv_dc stops in the power-up ramp at tt with wcs passives (benches, crossings)
- What: at the crossing tt, 1.2 V, wcs passives, conv_dc's first transistor run stopped with 'timestep too
  small' 29 ns into its 50 ns supply ramp, after warnings that the rppd resistors' voltage passed the
  model's vmax.
- Cause: numerical, as far as three 150 ns runs show: at reltol 1e-3 with xtrtol 7 it stops at the same
  time again; at reltol 1e-4, or with xtrtol 1, it passes the ramp. The two decks run whole at 1e-4 by hand
  convert the eight levels within 1 LSB (out_cm 31.5 mV).
- Fix: not made. The four corners of CI pass the ramp at 1e-3; the crossing stays listed.

## CMFB refreshed on every fourth CLKF cycle while RST_N was low broke the converter runs (gs_phase, undone)
- What: with a two-flop counter and a nand3 gating the refresh in gs_phase, the fresh-clone run of
  2026-12-23 12:34 UTC stopped with 'timestep too small' in conv_dc and settle at ss_hot (758 ns), ss_cold
  (1.09 us) and in conv_dc at ff_cold (29 ns); tt passed, as it had by hand. The divider cut the startup
  bench from about 44 to 11 minutes a corner, which is why it was tried twice.
- Cause, first part: the counter's flops were free in the supply ramp and started from the uic state.
  Holding them reset while RST_N is high and through the CMFB precharge pulse (which starts with the ramp)
  let conv_dc at ff_cold run through at reltol 1e-3 (out_cm 29.9 mV) and settle at ss_cold pass.
- Cause, second part: numerical. Scratch decks stopped on an ordinary CLKF edge inside the kit flip-flops
  XQX1 and XQX2 of gs_phase at reltol 1e-3 with xtrtol 7 and ran at 3e-4 and 1e-4; itl4 = 50, a shunt
  capacitance and xtrtol 4 did not help, and the waveforms with and without the divider agree. With the
  converter decks at reltol 3e-4, conv_dc passed at ss_hot and ss_cold (out_cm 52.7 and 46.5 mV, agree 1)
  and settle at ss_hot (0.197 mV) and ff_cold, but conv_dc at ff_cold stopped at 90 ns in the second of
  its two runs, where the precharge pulse ends and the counter is released; the first run, the same
  circuit up to there with another input level, went through. A retry at 3e-4 after a stop at 1e-3 was
  tried as well and dropped, because a run that met an ngspice error must give no figure.
- Fix: none that holds at every corner. gs_phase and the startup bench stay as they were (64 MHz refresh
  in reset, startup's cost as it was). A divider with state in it needs a release that the solver gets
  through at every corner. A refresh gated by CLKS alone would need no flops but only halves the rate.

## The power bench's logic run stopped at reltol 3e-4 (tools/power.py)
- What: in the fresh-clone run of 2026-12-23 17:08 UTC the logic alone on kit-cell transistors stopped with
  'timestep too small' at node vddd, 540 ns into its run, so power gave no figure at tt. The same run at
  3e-4 had passed when the converter run that drives its inputs still had the refresh divider.
- Cause: numerical, as with the converter decks at 1e-3: its inputs are the converter's waveforms, which
  moved a little when the divider came out, and the solver's stop moves with them.
- Fix: the logic run is back at the configuration's reltol 1e-4, the deck of the whole run of 07:43 UTC
  that passed (power 0.637 mW). It costs about four minutes more.

## The CMFB rework carried on, on the schematic only (not in the design yet)
The three entries below continue the CMFB2 error amplifier above on a version of gs_ota that is kept out of
the design until gs_ota_core and gs_ota_cmfb are redrawn: both CMFBs are refreshed in reset only, each on
non-overlapping refresh and sense phases made in gs_ota from a kit delay cell and plain NAND and NOR gates,
CMFB2 drives VG2 through the five-transistor error amplifier with CF as the fast path, and its sense
switches are 16u/32u. On the schematic it meets out_cm at all four corners (12.0 to 25.5 mV), converts
the eight levels within 1 LSB with the model agreeing within 1 LSB, and keeps amp_ac's gain, pm and cm_pm
(tables below). What it still needs: the two cells redrawn for the new devices and ports, with DRC, LVS
and every converter row run again extracted, and the startup bench's 100 us ramps, which were not run.

## amp_ac lost its operating point with the CMFB2 error amplifier (benches/amp_ac.sp)
- What: with the error amplifier on VG2, amp_ac found no operating point at one of its three output
  points at ss_cold and at tt. The point that failed moved with every change to the deck: without a
  nodeset the -0.5 V point failed at ss_cold, with VG2 set near BP the +0.5 V point failed, and with
  both CMFB servo nodes held by a 1e12 H choke instead of the filtered servo both failed. Twice ngspice
  fell back to its transient operating point, which finishes "successfully" with the 1 F servo filters
  still empty; those runs printed figures that look plausible and are wrong (pm_deg 82.4 and cm_pm_deg
  37.4 at ss_cold, with VCM2 90 mV off its target).
- Cause: the 1 Tohm servo resistors leave the servo nodes with conductances near 1e-12 S, which the
  error amplifier's high-gain node in series makes too poorly scaled for gmin and source stepping.
  KLU, more gmin and source steps, and a non-cross-coupled phase generator did not change that.
- Fix: all eight servo resistors are 1 Gohm (the servo sources follow their nodes, so the resistors
  still carry only the filtered DC), no nodeset on VG2. Where the 1 Tohm deck did solve (ss_hot, and two
  of the points at ss_cold), both gave the same figures within 0.003 dB and 0.004 deg.
- Figures (schematic, build runs amp5_* of signoff sim on a copy of signoff/guistep.toml without the
  layout keys; every log checked for a transient operating point, none):

| corner | gain_db (+0.5, -0.5, 0 V) | pm_deg | cm_pm_deg (crossover) |
|---|---|---|---|
| tt | 77.51, 77.51, 78.41 | 80.60 | 98.52 (10.6 MHz) |
| ss_hot | 68.97, 68.97, 70.99 | 82.21 | 99.38 (9.0 MHz) |
| ss_cold | 81.17, 81.17, 82.25 | 64.81 | 85.91 (9.6 MHz) |
| ff_cold | 82.29, 82.29, 82.94 | 74.60 | 91.91 (12.6 MHz) |

## The step-end common mode at ss_cold trailed each large step (gs_ota_cmfb)
- What: with both CMFBs on non-overlapping phases, conv_dc on the schematic at ss_cold still gave out_cm_mv
  53.56 (build run cd1_ss_cold), as before the phases changed. agree_lsb was 1 there (24 before), so the
  model's block simulations now find their operating point.
- Cause: the output common mode dipped by up to 60 mV during each large differential step and
  recovered over some 20 ns, so step 9 (15.6 ns) ended inside the dip. A scratch run with the inner nodes
  saved showed VCM2 lagging the outputs by tens of mV and the stage-1 common mode rising by 20 mV as the
  CMFB1 control dipped. The sense switches between the outputs and the CMFB2 sense plates were 1u/2u, and
  at ss_cold an output near 0.6 V is where neither device of a gate conducts well (the input gates' own
  figures give about 120 kohm for 1u/2u there), so the feedforward capacitor acted through a slow,
  level-dependent resistance.
- Attempts (first four levels of conv_dc, one scratch deck, schematic, ss_cold): feedforward capacitor CF
  160 fF and 240 fF instead of 80 fF, 53.0 and 53.7 mV (the recovery was faster but the dip deeper);
  CMFB2 sense switches 8u/16u, A-plate switches 2u/4u and CMFB1 sense switches 2u/4u, 23.8 mV; 16u/32u,
  4u/8u and 4u/8u, 17.4 mV. The 4u/8u CMFB1 sense switches put the 160 fF sense capacitors onto the
  stage-1 outputs and took amp_pm at tt from 80.6 to 66.3 deg and at ss_cold from 64.8 to 59.9 deg
  (build runs amp6_*), so those stay 0.5u/1u.
- Fix: CMFB2 sense switches 16u/32u and A-plate switches 4u/8u. The sense switches switch only around the
  precharge, and the A-plate switches only in reset, so their size adds no charge during a conversion.
- Figures after the fix (schematic, signoff sim on the copy of signoff/guistep.toml without the layout
  keys; build runs cd2_* for conv_dc, amp7_* for amp_ac, no transient operating point in any amp_ac log):

| corner | out_cm_mv | max_err_lsb | agree_lsb | out_low_v / out_high_v | reset_mv | gain_db (+0.5, -0.5, 0 V) | pm_deg | cm_pm_deg |
|---|---|---|---|---|---|---|---|---|
| tt | 12.02 | 1 | 1 | 0.4024 / 0.8071 | 0 | 77.51, 77.51, 78.41 | 77.14 | 101.18 |
| ss_hot | 23.73 | 0 | 1 | 0.3780 / 0.8077 | 0 | 68.97, 68.97, 70.99 | 79.59 | 102.90 |
| ss_cold | 26.74 | 0 | 1 | 0.3806 / 0.8167 | 0.17 | 81.17, 81.17, 82.25 | 63.66 | 90.10 |
| ff_cold | 12.69 | 1 | 1 | 0.4039 / 0.8061 | 0 | 82.29, 82.29, 82.94 | 71.30 | 93.57 |

## The reset-state common mode at ff_cold with 4u/8u A-plate switches (gs_ota_cmfb)
- What: startup's 1 us ramps alone (a scratch copy of the startup deck without the 100 us ramps, run
  through signoff sim on the schematic, build runs st1_*) settled within 5 mV at tt (t_us 0.23 and 0.27,
  common mode at the end +2.0 mV), ss_hot (+1.7 mV) and ss_cold (t_us 0.38 and 0.71, +0.4 mV), but not at
  ff_cold, where the common mode ended 5.8 mV above VCM from both initial states.
- Cause: the CMFB2 A-plate switches toggle at 64 MHz while the amplifier is in reset, and at 4u/8u their
  charge held the output common mode just outside the window at ff_cold.
- Fix: A-plate switches back to 2u/4u, sense switches kept at 16u/32u. ff_cold then settled, t_us 0.19 and
  0.21, common mode +4.7 mV at the end (build run st2_ff_cold), inside the window by 0.3 mV only.
- Figures with this last circuit (schematic): conv_dc at ss_cold out_cm_mv 25.53, max_err_lsb 0,
  agree_lsb 1, out_low_v 0.3790, out_high_v 0.8129, reset_mv 0.19 (build run cd3_ss_cold); at ss_hot
  out_cm_mv 22.78, max_err_lsb 0, agree_lsb 1, out_low_v 0.3787, out_high_v 0.8065, reset_mv 0 (cd3_ss_hot).
  startup's 1 us cases: tt t_us 0.23 and 0.27, +1.5 mV at the end; ss_cold t_us 0.37 and 0.41, -4.6 mV at
  the end (st2_tt, st2_ss_cold). amp_ac (build runs amp8_*, no transient operating point):

| corner | gain_db (+0.5, -0.5, 0 V) | pm_deg | cm_pm_deg (crossover) |
|---|---|---|---|
| tt | 77.51, 77.51, 78.41 | 77.42 | 101.07 (10.5 MHz) |
| ss_hot | 68.97, 68.97, 70.99 | 79.73 | 102.86 (8.9 MHz) |
| ss_cold | 81.17, 81.17, 82.25 | 63.63 | 90.66 (9.6 MHz) |
| ff_cold | 82.29, 82.29, 82.94 | 71.61 | 93.46 (12.5 MHz) |

- Not run: the startup bench's 100 us ramps (about 45 minutes a case on the schematic, judging by the
  1 us cases), so the startup row itself was not run at any corner; the 1 us cases of this last circuit
  were not run at ss_hot. conv_dc at tt and ff_cold was run only with the 4u/8u A-plate switches (12.02
  and 12.69 mV above). The reset-state common mode is now within 5 mV at three corners with little to
  spare (+4.7 mV at ff_cold, -4.6 mV at ss_cold), and out_cm at ss_cold has 4.5 mV to spare.
  The drawn gs_ota_core and gs_ota_cmfb are not redrawn for the new devices and ports, so every bench on
  the extracted cells still stops at the instance.

## The CMFB rework on drawn cells misses out_cm at the slow corners (gs_ota_core, gs_ota_cmfb; not in the design)
- What: with gs_ota_cmfb and gs_ota_core redrawn for the rework above (KLayout DRC 0, LVS match, ota_pm met
  with 0.37 deg to spare at ss_cold), conv_dc on the extracted cells gave out_cm 15.0, 37.4, 100.8 and
  12.9 mV at tt, ss_hot, ss_cold and ff_cold, out_low 0.253 V at ss_cold, and codes within 1 LSB. amp_ac
  gave pm 69.9, 72.3, 55.4 and 62.8 deg and cm_pm 94.8 to 105.2 deg. startup's 1 us cases alone settled
  (t_us 0.32 and 0.41 at tt, 0.90 and 2.01 at ss_cold); its 100 us ramps were not run.
- Cause, as far as it was followed: at ss_cold one step-9 end of the mid-scale conversion holds the worst
  value, after a last step of 0.49 V differential where the schematic stepped 49 mV, and the output common
  mode dips during such large steps through the CMFB2 sense switches, which conduct less when drawn as 8u
  fingers. Single-finger sense switches still gave 88.2 mV. Why the comparators take that large last
  step there was not found, and the model's amplifier block simulation found no operating point at
  ss_cold on these cells (agree_lsb 3 there is not a figure).
- Measurement hazard met on the way: amp_ac printed cm_pm_deg of about 465 deg on these cells, a 360 deg
  unwrap error with the phase starting at +-180 deg at 10 Hz, which the row would have taken as met. The
  margin must be folded into -180 to +180 deg. The figures of the design as it stands (76.1 to 115.2 deg)
  are not wrapped, but the bench in the design does not fold yet.
- Fix: none yet. The rework stays out of the design; gs_ota and its drawn cells are as before.


## Wide single fingers were simulated outside the model's range (gs_sw, gs_ota_core, gs_bias)
- What: the kit fits its lv MOS model for 0.15 to 10 um a finger and 0.13 to 10 um of length. gs_sw drew
  each half as one finger, so 26 switches ran 16u to 80u fingers, four amplifier devices had 13u fingers and
  the start-up device XMS3 of gs_bias was 20u long. Many figures in this file come from those switches.
- Fix: gs_sw takes its finger counts from its widths (ng = ceil(w/10u)), the amplifier's 13u devices are
  two 6.5u fingers, drawn the same, and XMS3 is two 0.3u/10u devices in series. `make modelrange`
  (tools/modelrange.py, run by `make test` after signoff) now fails any sg13_lv or sg13_hv instance outside
  the range in every netlist the benches simulate, the extracted amplifier included. On the tree it
  checks 15206 instances through the hierarchy and finds none.
- gs_bias start-up, scratch deck of gs_bias alone into a 4u/1u diode: 90% of the final current is reached
  0.81 us after the 1 us ramp starts at tt and 0.64 us at ss_cold (81.2 and 85.4 us into the 100 us
  ramps), the same as with the 20u-long device within 0.01 us. Final current 9.88 uA at tt and 6.07 uA at
  ss_cold, trickle 0.54 and 0.43 uA (0.1 uA was stated before). Without the trickle device the bias stays
  off at ss_cold, so the deck does see a failed start-up. A scratch copy of the startup bench with its
  1 us cases only (extracted amplifier) gives the same with either device from both initial states: bias
  9.88 uA at tt and 6.07 uA at ss_cold, output common mode at the end 11.0 and 38.0 mV above VCM, so still
  no t_us at either corner (the common mode, not the bias). The 100 us ramps were not run in that bench.

The rows again, each corner in its own `signoff sim` run on the extracted amplifier with every other
block on the schematic (mismatch samples left out except for cmp_offset, 30 samples). "Before" is the
fresh-clone CI run of the Results table.

| row | tt before | tt now | ss_cold before | ss_cold now |
|---|---|---|---|---|
| dc_levels (LSB) | 1 | 0 | 0 | 1 |
| model_agree (LSB) | 1 | 0 | 1 | 1 |
| out_cm (mV) | 34.9 | 36.86 | 45.7 | 51.53 |
| out_low / out_high (V) | 0.41 / 0.83 | 0.387 / 0.856 | 0.32 / 0.85 | 0.374 / 0.842 |
| reset_diff (mV) | 0.01 | 0.01 | 0.18 | 0.14 |
| settle (mV) | 0.038 | 0.028 | 0.196 | 0.202 |
| settle_step2 (mV) | 0.096 | 0.072 | 0.561 | 0.470 |
| sndr (dB) | 59.27 | 59.23 | 43.03 | 58.15 |
| sndr_fast (dB) | 59.27 | 59.28 | 41.08 | 57.50 |
| amp_pm (deg) | 73.4 | 73.43 | 58.0 | 58.71 |
| amp_cm_pm (deg) | 112.6 | 112.57 | 76.1 | 76.48 |
| amp_gain, worst of three (dB) | - | 77.52 | - | 81.09 |
| cmp_offset sigma (mV) | 8.08 | 8.09 | - | - |

`signoff run signoff/gs_ota.toml` passed (DRC, LVS, extraction) with ota_pm 73.43, 76.53, 58.71 and 65.81
deg at tt, ss_hot, ss_cold and ff_cold. The model bench at the two other corners, run after the gs_bias
change, gives sndr 58.43 dB at ss_hot and 59.66 dB at ff_cold (57.38 and 59.53 before), sndr_fast 57.60
and 59.65 dB, so sndr is now met at all four corners. startup, power, conv_offset and conv_sine were not
run again.

DC on-resistance of one gs_sw, 0.5 mV across it, level swept from 0.3 to 0.9 V (scratch deck; ss_cold is
ss, 1.08 V, -40 C). "One finger" is the same width drawn as before.

| gate | PMOS well | ss_cold, peak | ss_cold, one finger | tt, peak | tt, one finger |
|---|---|---|---|---|---|
| 1u/2u | VDDA | 122.5 k at 0.54 V (35 k at 0.6 V) | the same | 5.11 k at 0.60 V | the same |
| 4u/8u | VDDA | 19.4 k at 0.55 V (8.4 k at 0.6 V) | the same | 1.09 k at 0.625 V | the same |
| 8u/16u | VDDA | 7.27 k at 0.56 V | 9.15 k at 0.565 V | 495 at 0.64 V | 537 at 0.645 V |
| 16u/32u | VDDA | 3.64 k at 0.56 V | 75.1 k at 0.65 V | 247 at 0.64 V | 798 at 0.72 V |
| 20u/40u | VDDA | 2.63 k at 0.565 V | 109 k at 0.67 V | 192 at 0.645 V | 854 at 0.735 V |
| 20u/40u | VCM | 1.06 k at 0.535 V | 18.1 k at 0.63 V | 130 at 0.615 V | 330 at 0.695 V |
| 40u/80u | VDDA | 1.32 k at 0.565 V | 147 k at 0.71 V | 96 at 0.645 V | 735 at 0.775 V |
| 40u/80u | VCM | 529 at 0.535 V | 19.7 k at 0.665 V | 65 at 0.615 V | 219 at 0.725 V |

What still stands, and what does not:
- The dead zone of the transmission gates stands for narrow gates, which were in range all along (1u/2u
  and 4u/8u above). For wide gates it was mostly the model's: a fingered 40u/80u gate peaks at 1.32 kohm
  at ss_cold, against 147 kohm as one finger, and the peak sits near 0.55 V rather than 0.65 to 0.7 V.
- The three attempts on dc_levels at ss_cold do not stand as a case for the VCM wells. With fingered
  40u/80u gates and the wells on VDDA, the peak of 1.32 kohm gives about 1.5 ns with set A's 1.1 pF in a
  62.5 ns sampling phase, and conv_dc at ss_cold with those wells on VDDA (tools/conv_dc.py on a scratch
  copy of the tree, the same header and cells as the run above) converts all eight levels within 1 LSB,
  the same codes as with the wells on VCM (+0.128, +0.2002 and -0.128 V were 15 to 34 LSB off before),
  out_cm 51.56 mV, agree_lsb 1.
- The input-gate widths tried for sndr do not stand. The model bench's tracking deck at ss_cold, run
  again with each width in fingers and every other parameter from the ss_cold model run, gives 57.39 dB
  for 20u/40u, 58.15 dB for 40u/80u, 58.30 dB for 80u/160u and 58.33 dB for 320u/640u (40.3, 43.0, 44.9
  and 50.9 dB with single fingers). The tracking delay of the 40u/80u gates spreads from 1.13 to 1.29 ns
  over the input range, against 1.20 to 7.72 ns for the single-finger 20u/40u gates, so sndr is met at
  ss_cold and sndr_fast misses its 58 dB stretch goal by 0.5 dB.
- The PMOS wells on VCM still help, but far less: at ss_cold the model gives 56.68 dB with the 40u/80u
  wells on VDDA against 58.15 dB on VCM, and 54.08 against 57.39 dB for 20u/40u (same tracking deck).
- The CMFB sense-switch studies: the 1u/2u figure (about 120 kohm near 0.6 V at ss_cold) stands as a
  peak of 122.5 kohm at 0.54 V, and so does the 4u/8u figure of 8.5 to 19.3 kohm at 0.55 to 0.6 V. The
  schematic study's 8u/16u and 16u/32u sense switches were single fingers, and the 16u/32u one then
  peaked at 75 kohm at ss_cold against 3.6 kohm in fingers, so its out_cm figures (23.8 and 17.4 mV at
  ss_cold) must be run again before they are used. The drawn rework's cause does not stand either: its
  sense switches conduct better in 8u fingers, not worse, so its 100.8 mV at ss_cold has another cause,
  not yet found.
- settle's margins stand: 0.028 and 0.202 mV against 1 mV at tt and ss_cold, and step 2 0.072 and 0.470
  mV against 1.96 mV.
- out_cm still misses, by more at ss_cold (51.53 mV against 45.7 mV).

## amp_ac on the converter's own load missed amp_pm at ff_cold (benches/amp_ac.sp, gs_ota_core)
- What: amp_ac's load was an estimate (comparator inputs as 2 x 15 fF behind a 1u/2u gate, 4u/8u feedback
  and set-B switches). With gs_core's step-1 network switch for switch (benches/amp_ac_load.inc: set A
  amplifying with its 40u/80u input switches off on its plates, set B taking the output crossed, both
  comparator branches with 0.5 pF and gs_cmp at clock low, every off switch on OUTP/OUTN, INP/INN and VCMI,
  and gs_core's wire loads) the extracted amplifier gave pm_deg 60.63, 68.10, 57.78 and 53.95 at tt,
  ss_hot, ss_cold and ff_cold (crossover 45.1, 35.8, 39.2, 59.5 MHz), cm_pm_deg 108.7, 103.5, 78.6, 110.8,
  gain_db 69.08 to 71.11 at ss_hot (`signoff sim signoff/guistep.toml amp_ac --corner
  tt,ss_hot,ss_cold,ff_cold -j 2`; `signoff run signoff/gs_ota.toml` gave the same ota_pm).
- Cause: the real load is heavier, and the worst corner moved to ff_cold, where the crossover is highest.
- Attempts (extracted netlist with the compensation edited, ff_cold and ss_cold): Miller capacitors 13.5 um
  with 30-square nulling resistors gave 57.15 and 64.86 deg; 15 um with 20 squares gave 59.82 and 63.94
  deg; 15 um with 28 squares and 16.5 um with 24 squares lost the operating point (below).
- Fix: XCCP/XCCN 15 um square (0.34 pF), nulling resistors unchanged, drawn the same. amp_ac then gave
  pm_deg 65.56, 72.74, 63.88, 59.77 (crossover 42.1, 32.5, 35.2, 56.3 MHz), cm_pm_deg 110.6, 105.8, 81.6,
  112.4, gain_db 69.08 to 71.11 at ss_hot; `signoff run signoff/gs_ota.toml` passed (DRC, LVS, ota_pm
  the same four values). settle at ss_cold (`--samples 0`): err_mv 0.2095 and 0.255, err2_mv 0.3272 and
  0.5784. With the nulling-resistor fault planted (2 um), amp_pm read 50.87, 56.35 and 46.19 deg at tt,
  ss_hot and ff_cold, and ss_cold found no operating point.
- Step-2 state (set B amplifying, set A taking the output straight; a scratch copy of the deck): pm_deg
  64.74, 72.54 and 58.68 at tt, ss_hot and ff_cold, 0.2 to 1.1 deg below step 1, so the step-2 load is
  slightly heavier. At ss_cold that state found no operating point, so it has no figure there.

## amp_ac found no operating point on the full load (benches/amp_ac.sp)
- What: with the load above, the operating points failed gmin and source stepping (at tt on every run
  of the deck, and at ss_cold), and ngspice's transient fallback held the outputs 20 to 500 mV off their
  targets.
- Causes and fixes, each found by removing one part at a time:
  - Both copies powered: each converges alone. Only the copy under test is now powered (parameter
    differential); the other sits at 0 V.
  - The unpowered copy's nodesets at 0.6 V: ss_cold failed until they scale with the same parameter.
  - The input servos drove through 1 Tohm from a source that followed the node, which left the inputs'
    DC to the off switches' leakage (exponential at -40 C). They now drive through 1 Gohm from VCMI plus
    the correction.
  - The comparators' SR latches sat at their metastable point. A 100 Mohm pull on each QBI picks a state.
- Still fragile: a 1 Mohm latch pull, or the CMFB control servos rewritten the same way as the input
  servos, lost the operating point at ss_cold and ff_cold again, and changing only the nulling
  resistors' length did as well, and so did 10 Mohm input servo resistors (transient fallbacks at tt,
  ss_hot, ff_cold and x_ff_hot_low). The crossing x_ss_cold_bcs (`signoff sim benches/crossings.toml
  amp_ac`) finds no operating point at all; x_ff_hot_low, x_tt_wcs and x_tt_bcs gave pm_deg 64.49, 66.43
  and 64.61, cm_pm_deg 113.8, 111.3 and 109.8. The deck now checks each operating point (output at its target within
  1 mV with the input common mode at VCMI, output common mode within 50 mV of VCM) and writes no table
  when it fails, so the row fails instead of reading a margin from a wrong bias (a transient fallback
  had read 48.6 deg at ss_cold).
- The loop gains fall below 1 under about 30 Hz (the summing nodes' and the CMFB's DC path is leakage;
  the old deck's common-mode loop read 0.38 at 10 Hz too). tools/loopgain.py takes every fall of |T|
  through 1, passes over a rise, and folds each margin into -180..180 deg.

## The full-load amp_ac lost its operating point again with the fingered input gates (benches/amp_ac.sp)
- What: with set A's sampling network taken from gs_sample (120u/240u input gates, wells on VDDA) and the
  start-up device of gs_bias in two pieces, the full-load deck found no operating point at ss_cold
  (vod -0.5 V) and ff_cold (vod +0.5 V) with the default gmin. Other settings, each on all four corners
  or on the failing ones: gmin 1e-10 failed ss_cold (+0.5 and 0 V) and ff_cold (0 V); gmin 1e-9 passed
  ss_cold and failed ff_cold (0 V and the common-mode loop); gmin 1e-10 or 1e-9 with 100 gmin and source
  steps failed ss_cold; nodesets on every comparator node failed ss_cold and ff_cold; rshunt 1e11 passed
  tt, ss_cold and ff_cold and failed ss_hot (-0.5 V); the deck as it was before the gates changed
  failed ff_cold (0 V). A ladder of gmin values inside the deck found every operating point, but the
  failed tries leave ngspice errors in the run's log, and a run with an error gives no figure.
- Figures where the full load converged (extracted amplifier, 0.34 pF Miller capacitors): with the
  40u/80u gates pm_deg 65.56, 72.74, 63.88 and 59.77 at tt, ss_hot, ss_cold and ff_cold (entry above);
  with gs_sample and rshunt 1e11, 65.38 at tt, 59.65 at ss_cold and 60.04 at ff_cold, cm_pm_deg 110.2,
  82.0 and 111.9. rshunt and gmin moved no figure by more than 0.01 dB or 0.01 deg at tt.
- Cause: not found. The full load adds two comparators whose tail node floats with the clock low, an SR
  latch with no preferred state and about 60 switches whose plates hang on leakage, to a bench whose
  operating point is already held by stiff servos.
- Fix: none yet. amp_ac is back on its earlier load (4u/8u feedback and set-B switches, the comparator
  inputs as 2 x 15 fF behind a 1u/2u gate), which converges at every corner, and writes its loop gains
  for tools/loopgain.py, so the fold stands. The Miller capacitors stay at 0.34 pF, which the full load
  needs at ff_cold. The full load is listed as open (amp_ac_load).

## make convert stopped in a fresh clone (Makefile)
- What: "layout of gs_ota_core: there is no file build/layout/gs_ota_core.gds".
- Cause: convert built the logic but not the amplifier's layout, which the converter's configuration
  simulates.
- Fix: convert depends on layout; tests/cases/test_make_convert.py clones HEAD and checks that
  `make -n convert` builds the logic and both layouts ahead of conv_dc.

## The input gates on fingered devices (gs_sample, gs_phase)
- What: once gs_sw took its finger count from its width, the 40u/80u input gates with their wells on VCM
  were no longer the circuit the earlier figures described, and the specification wants the wells on the
  rails. The model's tracking deck also carried its own copy of the input network, which could drift.
- Change: set A's sampling network (input gates, top-plate switches, comparator input switches and their
  0.5 pF) is now one cell, gs_sample, used by gs_core and by the model's tracking deck alike. The deck adds
  the open set A switches on the bottom plates as in gs_core.
- Measurement: a scratch copy of the tracking deck with the ramp widened to 0.3 to 0.9 V a side (same
  slope), reading how far each bottom plate lags the source ahead of the 500 ohm at every 10 mV from 0.35
  to 0.85 V on both ramps. The spread is the largest lag less the smallest. sndr is the model bench at
  ss_cold (`signoff sim signoff/guistep.toml model --corner ss_cold -j 1 --samples 0`).

| attempt | gates | PMOS wells | spread ss_cold | spread tt | sndr ss_cold | sndr_fast ss_cold |
|---|---|---|---|---|---|---|
| 1 | 40u/80u | VDDA | 0.86 ns | 0.08 ns | 56.53 dB | 55.55 dB |
| 2 | 100u/200u | VDDA | 0.39 ns | 0.11 ns | 57.99 dB | 57.45 dB |
| 3 | 120u/240u | VDDA | 0.34 ns | 0.13 ns | 58.21 dB | 57.39 dB |

- For comparison, the previous 40u/80u gates with wells on VCM gave 58.15 dB at ss_cold in the old deck.
  The peak lag sits near 0.57 V at ss_cold and stays at about 1.75 ns from 80u/160u up; wider gates
  mainly raise the smallest lag, since their junction capacitance on VIN adds delay behind the source.
  The same capacitance makes the spread at tt grow with width. One 120u/240u gate measures 24, 407, 266
  and 21 ohm at 0.35, 0.55, 0.6 and 0.85 V at ss_cold.
- Fix: 120u/240u with the wells on VDDA (attempt 3). The model bench then gives sndr 59.26, 58.53, 58.21
  and 59.65 dB at tt, ss_hot, ss_cold and ff_cold, and sndr_fast 59.14, 57.80, 57.39 and 59.60 dB (build
  run run_model). The fitted delay is t0 = 1.61 ns and t2 = -0.90 ns/V^2 at ss_cold (1.46 ns and -0.40
  ns/V^2 at tt). With a flat delay the old entry above found 58.2 dB at ss_cold, so the tracking delay is
  no longer what limits SNDR there.
- Cost on the nodes: an open 120u/240u gate puts 186 fF on the terminal it isolates and a closed one 617
  fF (64 and 213 fF for 40u/80u; AC at tt, the other terminal held at 0.6 V). On VIN that is two closed
  gates a side while tracking. On the amplifier output it is the open gate on the Cf bottom plate, through
  FO: settle at ss_cold gave err 0.206 mV and err2 0.575 mV, against 0.196 and 0.561 mV before.
- Cost on the gate drive: the input gates now carry about 3 pF of gate. In a driver deck (gs_sample as
  the load, 0.6 V inputs) the old inv_8 on SINAB with an inv_16 behind it for SINA opened the gates
  0.42 ns after P2 at ff_cold (SINAB 10-90% 481 ps) and 1.02 ns at ss_cold, against 0.22 ns with
  40u/80u. Each side now has two inv_16 of its own fed from the gate signal (0.22 ns at ff_cold, 0.48 ns
  at ss_cold, SINAB 10-90% 144 and 290 ps).
- Non-overlap: in a scratch converter run at ff_cold (one conversion at +0.3 V, 20 ps steps, 50% points
  of each pair) the input gates opened 236 ps before AMPA and FO closed, and 230 ps with the previous
  40u/80u gates and drivers. The other switches at a step boundary get 320 to 332 ps. The input gates'
  signal now comes from d2 through an a21oi gate (SIN & !(d2 & !dw)) instead of through P2, two stages
  earlier: at ff_cold the gates then open 382 ps before AMPA and FO close, and 353 ps after the top
  plates open (SINA 10-90% 67 ps, SINAB 162 ps). At ss_cold the same run gives 762 ps and 716 ps (SINA
  124 ps, SINAB 325 ps), and the bottom plates hold the input level (0.750 V) until the gates open.
- conv_dc with the final circuit (`signoff sim signoff/guistep.toml conv_dc --corner ss_cold,tt -j 2
  --samples 0`, build run run_cd3): at tt max_err 1 LSB, agree 1 LSB, out_low 0.3816 V, out_high 0.8564
  V, reset 0.01 mV, out_cm 35.1 mV; at ss_cold max_err 1 LSB, agree 1 LSB, out_low 0.3708 V, out_high
  0.8404 V, reset 0.14 mV, out_cm 52.58 mV. out_cm was missed before this change too. The settle run
  above came before the drivers were taken from d2.

## An inverter output on an existing node of gs_phase (gs_phase)
- What: with the input gates' signal first taken from d2, conv_dc at ss_cold stopped with 'timestep too
  small' at 1.004 us, and the scratch run at ff_cold opened the input gates later than before and closed
  them 7.4 ns late at the start of sampling.
- Cause: the new inverter of dw drove a node named dwb, which already was the middle tap of the dw delay
  line, so two cell outputs fought on it.
- Fix: the inverter drives its own node, dwn.

## The nulling-resistor fault was not counted as caught (tests/faults/layout_nulling_resistor.patch)
- What: in the fresh-clone run of 2026-12-24 03:10 UTC, with the nulling resistors drawn 2 um long,
  amp_pm read 58.2, 60.2 and 42.8 deg at tt, ss_hot and ss_cold, but at ff_cold the operating point of the
  faulted amplifier landed off its servo targets at 0 V output and in the common-mode loop, so amp_ac wrote
  no table there. A row with a corner that gives no value is an error, not a miss, so signoff did not
  count the fault as caught and the run ended SIGNOFF FAIL.
- Cause: the same fragile operating point as the full-load deck; the nulling resistor carries no DC
  current, so the faulted circuit's operating point is the same as the design's, and only the solver's
  path differs. With the 0.27 pF Miller capacitors and the earlier bias device the same fault converged.
- Fix: none yet; the fault is on the pending list. An amp_ac operating point that converges at every
  corner whatever the layout's small changes is the fix, and it serves the full load as well.

## The comparator bank's first cut lost the step-2 decode (gs_core, gs_cmpbank)
- What: with the comparators first moved into gs_cmpbank, conv_dc at tt gave 639 for -0.1 mV (ideal 511).
  Step 2 took a "0" decision (upper below, lower above) and still slewed its residue to -0.56 V.
- Cause: the step-2 decode muxes (XNBH, XNBL) read the comparators' complements cmphb and cmplb, which
  were nets of gs_core until the comparators moved; they were left floating. The bank's instance also
  took the name XCB, which capacitor set B already had.
- Fix: the bank brings out CMPHB and CMPLB, and its instance is XCMP. The same run then gave 51, 173,
  380 and 511 for the four negative levels.

## Kickback moved the upper comparator's trip up (gs_cmpbank, gs_sample)
- What: with all three comparators clocked at every boundary, the upper trip in the converter's drive
  sat 13.3 mV above +VREF/4 at tt and a 0.6 V common mode (4u/8u input switches and 0.5 pF), and 23.7 mV
  above it with 20u/40u switches and 0.15 pF (single-corner trip searches, one sample).
- Cause: at the decision instant the kickback lowers the signal pair's common mode by about twice as much
  as the taps' (three comparator gates on each input against two on each 1 pF tap), and the comparators
  that decide strongly kick the inputs differentially.
- Fix: the final-decision comparator is clocked for D10 only, and each comparator input carries 0.3 pF
  behind its 20u/40u switch. The same search then gave +5.9 mV (4u/8u, 0.5 pF), +12.5 mV (0.15 pF) and
  +7.1 mV (0.3 pF); over 30 samples the nominal trip is 3.6 mV above +VREF/4 on average (sigma 5.7 mV).

## The comparator inputs lagged the residue at ss_cold (gs_core, gs_sample)
- What: a 260 mV step at 0.6 V through the 4u/8u switch into 0.5 pF was not within 1 mV of the amplifier
  output after 19 ns at ss_cold, and 19 mV short of its final value (scratch deck, 1.5 kohm and 1 pF
  standing in for the amplifier).
- Cause: both devices of the switch sit near their threshold at 0.6 V there.
- Fix: 20u/40u switches (10u/20u with 0.2 pF reached 1 mV after 10.8 ns in the same deck, 20u/40u with
  0.15 pF after 7.5 ns, both paced by the 1.5 ns source), with 0.3 pF for the kickback above. conv_sine at
  ss_cold then gave 1 LSB.

## The signal common mode moves both trips past the budget (gs_cmpbank)
- What: over 30 samples at tt the upper trip at a 0.57 V signal common mode is 22.1 mV above +VREF/4 on
  average and the lower one 26.9 mV below -VREF/4, so mean +- 3 sigma reaches 40.2 and -56.1 mV against
  +-40 mV; at ss_cold one sample gives +41.7 mV before mismatch.
- Cause: the threshold pair sits at the ladder's 0.6 V, and a signal pair 30 mV lower has more overdrive,
  which scales both thresholds up (design review CB1).
- Fix: not yet. A threshold pair that shares the signal's common mode, or an output common mode held
  within about 10 mV at the latch instants. The rows stay on the pending list.

## The trip search's first cuts (benches/cmp_offset.sp, tools/cmptrip.py)
- What: the first post stopped at ss_cold with "search ended 0.508 mV wide", and the first deck ran its
  third search on the lower comparator.
- Cause: the 4u/8u input switches left about a fifth of a small step unsettled after 31 ns; and
  `compose ... values 1 1 1 -1 -1` read "1 -1" as arithmetic.
- Fix: the trip is taken at the levels the comparator saw, with a 1 mV bracket limit; the searches are
  flagged with 0 and 1.
- What: a worst-of-two-ends figure for each comparator came out bimodal over the samples (either end can
  be the worse one), which doubled its sigma.
- Fix: each end of the common-mode window is its own figure and row.
- Attempt toward the fix (scratch decks, not in the design): each comparator's signal gates take the
  comparator inputs through a series capacitor, a floating battery charged to -VREF/8 on the P side and
  +VREF/8 on the N side (the upper comparator; the lower one the reverse) while CIP and CIN are equal,
  with both threshold gates on the mid tap. At the decision the gate pair then carries (CIP - CIN) -+
  VREF/4 around a common mode that no longer matters, since the threshold pair has no difference.
  - With the batteries' far plates switched between the mid tap and the inputs through 2u/4u gates, the
    kickback moved the floating pair by about 55 mV at every latch (the far plates floated too); the
    upper comparator then said "below" on +170 mV.
  - With the far plates wired to CIP and CIN and 1 pF batteries, charged with CIP = CIN at 0.6 V, the
    upper trip was +8.0 mV from +VREF/4 at 0.57, 0.6 and 0.63 V signal common mode (+7.8 mV at 0.63 V),
    and the lower one -8.0 mV: the common-mode shift went from 36 mV across the window to 0.2 mV. With
    0.3 pF batteries, +10.4 to +9.3 mV. The remaining +8 mV is the gates' share of the battery
    (VREF/4 divided by about 0.94), the same at every common mode, so it can be trimmed in the taps.
  - Built in the converter on branch batteries (not in the design): 1 pF batteries with 1u/2u charge
    switches, both threshold gates on th4, 0.25 pF on th3, th4 and th5, and a 20u/40u switch shorting
    CIP to CIN while CH is high. gs_phase raises CH in reset (COUT on the shorted amplifier outputs, CVIN
    open) and in the final cycle from the end of D10's comparator pulse to the CLKF fall, with COUT open.
    cmp_offset (30 samples, `signoff sim` at each corner) then met all four trip rows at every corner:
    mean +- 3 sigma -11.7..32.8 mV (upper) and -26.8..10.1 mV (lower) at tt and 0.57 V, and within
    -33.2..33.6 mV at every corner; the two ends of the common-mode window differ by less than 2 mV, and
    the comparator's sigma is 7.1 mV at tt. conv_dc at tt gave 1 LSB with every decision within 3.04 mV
    of its threshold, and the batteries stayed within 0.1 mV of the taps (scratch run with their plates
    saved). Two faults were met and mended on the way: 1 pF on the taps held th4 near 0.1 V 34 ns into
    the supply ramp and the deck stopped on a singular matrix (0.25 pF fixed it), and CH pulsed for
    0.8 ns at the next boundary, where CLKF rises before FSEL falls (CH now also takes FSEL taken on the
    CLKF fall). COUT was also made to close again when the window ends, so the comparator inputs are
    never nodes of capacitors alone; that did not cure the stops below.
  - Why it is not in the design: the fresh-clone run of 2026-12-24 12:14 UTC (commit 7ba2f8f, 4138 s)
    stopped with 'timestep too small' in conv_dc and settle at ss_hot and in conv_sine at ss_cold, each
    about 0.5 to 1.4 ns after the CLKF fall that ends the charge window. With COUT closing again at the
    window's end, conv_dc and settle at ss_hot still stopped there (1.18023 and 2.06224 us). With chgtol
    1e-16 on every converter deck the stopped cases ran through, but the decks took about 3.5 times as
    long (a whole fresh-clone run of 2026-12-24 16:50 UTC: conv_dc's first deck 1950 to 2090 s a corner
    against about 550 s, conv_sine at tt 3713 s against 973 s), which put the whole run past 120 minutes,
    so it was stopped after an hour. rshunt 1e12 stopped at the same instant, and chgtol 1e-15 ran through
    at about twice the run time. Trapezoidal integration in the converter decks ran every stopped case
    through at the usual run time (conv_dc at ss_hot 511 s of CPU with codes 51, 174, 380 and 511, settle
    at ss_hot 530 s, conv_sine at ss_cold 955 s with every code on its ideal), but run at every corner
    it stopped elsewhere (settle at tt and ss_cold, conv_dc at ss_cold and its second deck at ss_hot),
    most stops between 1.166 and 1.198 us, around the first conversion's final cycle. The cause is not
    found, so the design keeps its threshold pair on the taps for now.

## One conv_offset sample stopped in the supply ramp (tools/offset.py)
- What: in the fresh-clone run of 2026-12-24 07:43 UTC, mismatch sample 2 of conv_offset stopped with
  'timestep too small' at 30.2 ns, while the supplies ramped through 0.72 V; the other nine samples and
  every other converter run finished.
- Cause: not found; the comparator bank's new devices (the third comparator, its clock gate and the
  wider input switches) changed the solver's path through the ramp, and the default charge tolerance of
  1e-14 C let the step collapse there.
- Fix: the conv_offset deck runs with chgtol 1e-16. The same sample then ran through the ramp, and the
  ten samples ran again on their own (figures in the README).

## The MDAC loop's phase margin missed 55 deg on the converter's own network (gs_ota_core, gs_core, gs_phase)
- What: mdac_loop (gs_core and guistep read from their files with gs_phase removed, the switch nets held at
  the DC levels of step 1 and step 2, the loop broken at the amplifier's inputs and read from a voltage and
  a current injection) gave 50.47 to 51.06 deg at ff_cold and 50.79 deg at ss_cold in step 1 at 0 V output
  (`signoff sim signoff/guistep.toml mdac_loop`, 0.34 pF and 20 squares). At the crossings: 49.74 deg at ff,
  1.32 V, 85 C, 51.94 at tt, 1.32 V, 85 C, 52.79 at ff, 1.32 V, -40 C with wcs passives and 43.65 at ss,
  1.08 V, -40 C with bcs passives. amp_ac read 71.2 and 64.7 deg at ff_cold and ss_cold on its estimated
  load from a voltage injection alone.
- Causes: the Miller compensation was too light for the real load at fast transistors and 1.32 V, where
  the loop crosses over at 57 MHz. At ss_cold with the outputs at 0.6 V the 8u/16u feedback switches sit in
  their mid-rail dead zone and put a pole near 60 MHz into the feedback path (40u/80u there gave 68.0 deg,
  scratch copy). The comparator branch costs 3.5 deg in that case.
- Attempts, on scratch copies of the extracted netlist unless built:
  - 0.44 pF alone: 57.8 deg at ff_cold, the crossover 6% lower there and 12% at ss_cold. 30 squares alone:
    52.2 deg; 14 squares: 47.7 deg.
  - Built: 0.44 pF, 28 squares and 16u/32u feedback switches gave 58.6 deg at ff_cold, but settle at
    ss_hot read 0.585 mV and settle_step2 2.13 mV against 1.96. With 0.34 pF and the wider switches alone
    they were 0.252 and 1.007 mV, with 0.44 pF and the old switches 0.561 and 2.054 mV, so the larger
    capacitor slows step 2's 1 V move at the slow corner's bias.
  - Built: stage 2 a quarter wider in the drivers' ratio (drivers 22.5u, sources 65u, about 150 uA a side
    at tt), which raises its pole without moving the gain, with 0.39 pF, 28 squares and the 16u/32u
    feedback switches (twice the drive in gs_phase). mdac_loop gave 60.39 deg at ff_cold, 68.46 at tt,
    72.43 at ss_cold and 78.66 at ss_hot, and 59.81 to 69.31 deg at the seven crossings; settle 0.335 and
    0.100 mV at ss_hot and ss_cold, step 2 1.152 and 0.347 mV. The fresh-clone run of 2026-12-25 06:30 UTC
    (commit dc969fd, 4021 s) ended in SIGNOFF OPEN, but startup's common mode at ff_cold settled 8.5 mV
    below VCM, out of the 5 mV window where it had been met: the output common mode of mdac_loop's
    operating point sat about 7 mV lower at every corner than before, so the wider devices do not carry
    the same current per um. out_cm read 27.2, 43.7, 41.8 and 21.6 mV and startup 1.2, 14.4 and 28.0 mV
    above VCM at tt, ss_hot and ss_cold in that run.
  - Built: the stage-2 sources at 70.8u (8.85u fingers), which put the CMFB2 reference error back at
    -1.2, +4.9, -5.1 and -6.1 mV at tt, ss_hot, ss_cold and ff_cold (-1.4, +4.2, -3.4 and -5.7 mV
    before). A whole run (stopped after 40 minutes) read out_cm 42.0, 56.7 and 49.3 mV at tt, ss_hot and
    ss_cold, over a tenth worse than the 36.8, 52.8 and 47.0 mV before (the boundary refreshes add their
    creep to a common mode that now starts higher), and conv_dc at ff_cold stopped with 'timestep too
    small' 29.8 ns into its supply ramp.
  - Built: the stage-2 sources at 68.8u (8.6u fingers), between the two, which left the CMFB2 reference
    error at -3.7, +2.2, -6.9 and -8.4 mV at tt, ss_hot, ss_cold and ff_cold (mdac_loop's operating
    point); mdac_pm 60.40 deg at ff_cold. At ss_hot conv_dc's first deck stopped with 'timestep too
    small' at 2.680 us, 0.5 ns after DONE rose in its last conversion, at the same instant with itl4 100,
    a larger gmin, Gear integration or without KLU. chgtol 1e-16 ran for over 30 minutes against 12;
    xtrtol 1 and a d_cosim delay of 90 ps ran it through (codes 51, 174, 381 and 511). With conv_dc at
    xtrtol 1 the fresh-clone run of 2026-12-25 09:31 UTC (commit f4fa723) read out_cm 38.03, 53.00, 46.91
    and 30.18 mV, out of its 30 mV at ff_cold where it had held; each of its conv_dc decks took about 30
    minutes, two and a half times as long. That run was stopped in its planted faults after 150 minutes,
    with other runs beside it for its last half hour.
- Fix: the stage-2 sources at 68u (8.5u fingers): the reference error is -4.7, +1.1, -7.6 and -9.3 mV at
  tt, ss_hot, ss_cold and ff_cold, and mdac_pm 60.41 deg at ff_cold. conv_dc's first deck at ss_hot
  stopped at the same 2.680 us at xtrtol 7. With the co-simulated logic's output delay at 90 ps instead
  of 100 it stopped 10 ns later (fresh-clone run of 2026-12-25 12:06 UTC, commit 14ed839, stopped after
  45 minutes); at xtrtol 3 it ran through with the codes 51, 174, 381 and 511 in 22 minutes beside nine
  other runs, and conv_dc's decks now run at xtrtol 3 (xtrtol 1 takes about twice the time of 7, which
  puts a whole run past 120 minutes). In the fresh-clone run of 2026-12-25 12:50 UTC (commit 0a0dce6) both
  decks ran through at every corner: out_cm 35.78, 51.10, 45.70 and 28.49 mV at tt, ss_hot, ss_cold and
  ff_cold, codes within 1 LSB, settle 0.334 mV and settle_step2 1.171 mV at ss_hot, amp_gain 69.04 dB at
  ss_hot. With the nulling
  resistors drawn 2 um long, mdac_pm reads 47.0 deg at ff_cold, so the layout fault now aims at that row.
- amp_ac then lost its operating point at ss_cold (vod 0 and the common-mode loop): its servos through
  1 Tohm from sources that followed their nodes. They now drive the top plates and the CMFB control nodes
  through 10 Mohm from their targets, as mdac_loop does, and every corner and crossing converges. Its
  open-loop gain at +-0.5 V at ss_hot is now 69.0 dB, flat from 10 Hz to 1 kHz; the old deck read 67.7 dB
  at 10 Hz, where leakage on its floating nodes still acted, and 69.0 dB at 1 kHz.
