Guistep design review
=====================

The plan was reviewed before any circuit was drawn (findings DR1 to DR11), the first cut was reviewed
on its simulations (R1 to R8), a second reading of the plan added SR1 and SR2, and the plan's changes
for them were read once more (CR1 to CR4). A later change to the output CMFB, a tracking reference for
its refresh, was read the same way (CRM1 to CRM6); the change was then taken out, so those rows record
why. The built converter, with its amplifier extracted, was reviewed on its waveforms (R9 to R22, and R23 on its loop's own network), and
the plan's answer to that was read once more (CB1 to CB5). Each finding has a failing case, a severity, the fix or the
reason for none, and the row, bench or test that covers it. Severity is high where a specification row
fails or the converter gives wrong codes, medium where a margin or a cost is lost, low where only a
measurement or a document was wrong. Figures quoted here come from the schematic and name their run in
the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 30 22 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR1
     - Each step adds about 2 Vos to the residue, so the converter's offset is about 2.3 Vos; corner runs
       have no mismatch and never see it.
     - high
     - Budget the converter's offset rather than the pair's; the polarity reversal of SR1 carries it.
     - project row conv_offset (10 fixed-seed samples at tt)
     - met: -0.41 to +0.35 LSB at tt
   * - DR2
     - A near-Nyquist sine slews 3 mV/ns; a tracking delay of about 1 ns scored as 3 LSB of error.
     - medium
     - The ideal code is taken at the measured top-plate opening less one tracking delay fitted over the
       eight conversions.
     - conv_sine prints delay_ns and aperture_ns; tests/cases/test_gsmeas.py recovers known delays
     - shown
   * - DR3
     - A 1.5-bit final decision shifts every code edge by 0.25 LSB: -0.1 mV gives 512, not 511.
     - high
     - D10 = sign(V10): the upper comparator's thresholds go to VCM in step 9.
     - conv_dc level at -0.1 mV; the logic's own bench checks code edges
     - shown
   * - DR4
     - The specification writes V(k+1) = 2V(k) + D(k)VREF and the plan -Dk; mixing the two diverges after
       the first nonzero decision.
     - high
     - The plan's Dk is -D(k) of the specification, used throughout.
     - conv_dc level at +0.3 V (819); the logic's own bench
     - shown
   * - DR5
     - Coincident CLKS and CLKF edges make c0 a race.
     - high
     - gs_logic samples CLKS on the falling CLKF edge; gs_phase takes the c0 edges from CLKS itself.
     - CLKF leads CLKS by 1 ns in conv_dc and lags by 1 ns in settle; the logic's bench runs both skews
     - shown
   * - DR6
     - The start-up threshold at 90% of the design current is never crossed at ss_cold, and a slow ramp
       gives a negative time.
     - medium
     - Threshold at 90% of the run's own settled current, 0 if already there, no figure below 25% of design.
     - startup bench, both ramps, every corner
     - bench runs at every corner; row missed at tt, ss_hot and ss_cold (common mode, see R4)
   * - DR7
     - An SC CMFB that starts from unknown charge drives an output past its swing for several conversions.
     - high
     - The CMFB capacitors are precharged at the start of reset (reworked for CR3).
     - startup bench (capacitors from 0 V and from VDD)
     - precharge built; its window is missed through the CMFB steady state (R4)
   * - DR8
     - About 116 transistor conversions at 3 CPU-minutes put CI far over its 30-minute aim.
     - medium
     - See R6 and CR4.
     - CI time of a whole run, in the README
     - recorded (see R6)
   * - DR9
     - Input switch resistance spread over the signal range gives tracking distortion that an SNDR model
       without it cannot see (HD3 about -59 dBc).
     - high
     - Input gates sized for resistance spread times capacitance; the model gets a level-dependent
       tracking delay from a block simulation.
     - the model bench's tracking-network simulation and the datasheet's HD3
     - fixed with R13 and R22: the gates' dead zone was mostly the model's, used outside its range; with
       fingered 120u/240u gates sndr is met at every corner
   * - DR10
     - Step-1 settling was budgeted with the crossover as decay rate, 1.1 pF and 1.5 ns of decision path.
     - high
     - Budget with 0.71 wc at 55 deg, 1.7 pF per side and 2.5 ns of decision path; crossover >= 45 MHz.
     - settle at +-0.49 V, every corner
     - met at every corner, worst 0.278 mV at ss_cold (extracted amplifier)
   * - DR11
     - The residue's full-scale fixed point holds the output at the swing edge, where gain collapses.
     - high
     - Linear swing 0.3 to 0.9 V per side with the gain held over it.
     - amp_ac prints gain_db at 0 and +-0.5 V differential output, all judged
     - shown
   * - SR1
     - The plan's offset budget (sigma 2 LSB) lets about one converter in three miss 2 LSB untrimmed.
     - high
     - The residue's polarity is reversed once, at step 1's transfer to set B (CR1), and the amplifier
       inputs are cleared to VCMI in every blank, so that step 1 starts from the same input charge as the
       later steps and its offset cancels with theirs.
     - conv_offset, judged as mean +- 3 sigma within 2 LSB
     - fixed: conv_offset met
   * - SR2
     - Set B holds the previous conversion's charge at step 1: after -0.4999 V, a +0.49 V conversion starts
       about 0.8 V away from its residue.
     - high
     - Set B is cleared to zero differential charge in the sampling phase.
     - settle converts +0.49 V after -0.4999 V and -0.49 V after +0.4999 V
     - fixed: settle met at every corner on that sequence
   * - R1
     - Output CM 0.51 to 0.63 V in a conversion at tt and 0.79 V in reset; one side at 0.13 V at ss_cold.
     - high
     - The CMFB is refreshed from CLKF while the amplifier is in reset (RST_N low included) and at step
       boundaries inside a conversion, with its capacitors precharged for about 70 ns at the start of a
       reset; CMFB1's capacitors went from 40 to 160 fF.
     - converter benches print out_cm_mv, out_low_v and out_high_v; project rows on them
     - open: out_cm 36.5, 52.3, 54.1 and 29.0 mV at tt, ss_hot, ss_cold and ff_cold (extracted); sides and
       reset met; six attempts in notes/failures.md. The step-end error is CMFB1's creep at the boundary
       refreshes plus CMFB2's static error; the swing moves the common mode by under 1.5 mV (a DC sweep
       on the schematic)
   * - R2
     - In reset the outputs stay 26 to 111 mV apart at tt and 274 mV at ss_cold.
     - medium
     - The stage-1 outputs are shorted in reset too (4u/8u), so stage 2 alone works against the 8u/16u
       output short.
     - converter benches print reset_mv; project row on it
     - fixed: reset_mv at most 0.18 mV at every corner
   * - R3
     - At ss_cold the +0.2002 V level converts 39 LSB low.
     - high
     - The input gates' PMOS wells sit on VCM: with them on VDDA a 20u/40u gate reached 72 kohm at 0.64 V at
       ss_cold and set A tracked 170 of 200 mV. Wider gates (60u/120u) did not help.
     - dc_levels at ss_cold
     - fixed: dc_levels 0 or 1 LSB at every corner. The 72 kohm came from a one-finger device outside
       the model's range (R22); fingered 120u/240u gates with their wells on VDDA convert the same
   * - R4
     - Startup misses by the output CM alone (8 to 28 mV from VCM).
     - medium
     - Closes with R1.
     - startup
     - open: startup met at ff_cold only (0.147 us); the CM settles 6.7 to 31.7 mV above VCM elsewhere
   * - R5
     - The bootstrapped switch puts 1.42 to 1.58 V across 1.2 V devices, and the specification asks for
       CMOS transmission gates.
     - medium
     - The cell and its bench are gone; the dead zone is met with transmission gates.
     - spice/ holds transmission gates only
     - fixed
   * - R6
     - The first cut's CI took 140 minutes and 635 CPU-minutes.
     - high
     - xtrtol=7 and reltol 1e-3 in the converter transients, a 0.75 us reset, settle in one process with
       its settled value from the same run, power's logic run shortened, at most one process a core
       (notes/ci_time.md).
     - CI time and CPU time of a whole fresh-clone run, in the README
     - open: 140 minutes to 51.4 minutes (305 CPU-minutes) with the model, flow and capacitor fault added;
       80.1 minutes (511 CPU-minutes) in the run of 2026-12-25 19:34 UTC, all eight cores busy for most of
       it; startup's four runs of about 44 minutes are over a third of the CPU time
   * - R7
     - The review table was not where the specification names it and had no severity.
     - low
     - This file.
     - this file
     - fixed
   * - R8
     - The comparator input capacitors (0.5 pF each) load the amplifier beyond the plan's 1.7 pF budget.
     - medium
     - No change: the load is now about 2.0 pF a side (set B 1.06 pF with its bottom-plate wiring, the
       comparator input capacitor 0.5 pF, Cf in series with Cs and the amplifier input about 0.27 pF, CMFB
       sense capacitors, switch junctions and wiring about 0.15 pF), against 1.7 pF in the plan.
     - settle at ss_cold (margin 1.5x or more)
     - settle at ss_cold 0.278 mV extracted, more than three times inside its limit
   * - CR1
     - Reversing the polarity on every even step moves the output 1.0 V on steps 2, 4, 6 and 8; step 8
       then misses its 0.5T.
     - high
     - Reverse once, at step 1's transfer; only step 2 (a full T) moves up to 1.0 V.
     - settle prints step 2's settling (err2_mv); conv_offset
     - built: settle_step2 met; amp_ac in the step-2 state, run once on the converter's full load outside
       the bench, gave 0.2 to 1.1 deg less margin than step 1 (no figure at ss_cold, R14)
   * - CR2
     - A model that hands true decisions to a logic that negates some converts +0.3 V to 683.
     - high
     - The model carries the amplifier-side value and hands raw comparator levels to gs_logic.
     - logic_tb (+0.3 V gives 819 with raw levels); model_agree
     - built: logic_tb and model_agree met
   * - CR3
     - An SC CMFB held at nominal charge in reset leaves its loop open (CM 0.79 V in reset).
     - high
     - CMFB refresh clocked from CLKF in reset too, capacitors precharged at the start of reset, 20 or more
       refreshes before the first c0.
     - converter benches' output figures; startup
     - built; the common mode is still outside 30 mV at three corners (R1)
   * - CR4
     - About 72 conversions at 4 to 5 CPU-minutes each do not fit 200 CPU-minutes.
     - medium
     - Each bench budgeted as conversions times measured cost; settle reads its settled value in the same run.
     - CI time and CPU time in the README
     - see R6
   * - CRM1
     - The tracking reference nulls VCM2 minus its store, not the output common mode minus VCM; the
       square-law need of the class-A stage and the kickback at each boundary stay outside the loop.
     - high
     - None built: the change was taken out. A CMFB amplifier with gain inside the step is the fix.
     - conv_dc out_cm_mv
     - out_cm still open (R1)
   * - CRM2
     - CT (100 fF) on VCM2 through the whole sense phase raises the output's sensitivity to the store's
       lag by about 1.35x.
     - medium
     - Scale CT and CB down together; moot with the change taken out.
     - conv_dc out_cm_mv
     - not applicable
   * - CRM3
     - The precharge put the store back to BP at every reset, so 20 refreshes leave 38% of its error.
     - medium
     - Precharge the store on the supply ramp only; moot with the change taken out.
     - startup; conv_dc's first conversion
     - not applicable
   * - CRM4
     - The follower's mismatch (sigma 2.6 mV over 40 seeds at tt) sits outside the loop: about 4.7 mV
       sigma on the output common mode against the 5 mV startup window.
     - medium
     - Larger pair and mirror; moot with the change taken out.
     - a mismatch startup run
     - not applicable
   * - CRM5
     - A 0.7 ns step-boundary refresh settles 23% at ss_cold through 2u/4u gates near 0.51 V, so errors of
       earlier steps barely decay.
     - medium
     - Two CS2 banks in turn, each refreshed for a whole step. Not built; it applies to the present CMFB too.
     - conv_dc at ss_cold
     - open, with R1
   * - CRM6
     - The follower's 5 uA tail could not sink the 6 uA that CS2 pumps while an output sits 0.6 V off.
     - low
     - 10 uA tail (tried); moot with the change taken out.
     - startup from outputs at 0 V and at VDD
     - not applicable
   * - R9
     - The upper comparator's threshold collapses when it latches: thp and thn sit behind 1u/2u switches with
       only gates on them, and within 0.6 ns of the latch edge thp - thn falls from 125 mV to 42 to 66 mV
       (tt). In conv_dc it says "above" on +51.5 mV at tt and +27.3 mV at ss_cold.
     - high
     - Hold both comparators' threshold nodes as firmly as their signal inputs, and take D10 without a
       switched threshold (a third comparator whose threshold pair is one node).
     - conv_dc checks every decision against its threshold (row cmp_disagree) and prints the largest
       step-end residue as a fraction of VREF, at every corner
     - fixed: gs_cmpbank holds both comparators on the 1 pF taps, and a third comparator on the mid tap,
       clocked for D10 only, takes the final decision; th3 - th5 stays within 124.8 to 125.3 mV at the
       latch edges (conv_dc at tt and ss_cold)
   * - R10
     - cmp_offset and the model's comparator deck drive the threshold pins from 50 ohm sources, so they
       measure a comparator that the converter does not have (mean +2.95 mV, model cmp_hi_v +126.9 mV
       against about +47 mV in the circuit).
     - high
     - Both take the converter's threshold path (ladder, taps, switches, both comparators on the same
       nodes) and print the trip's shift with its sigma; the model takes its thresholds from that deck.
     - cmp_offset and the model bench; rows cmp_trip_high_cm_low, cmp_trip_high_cm_high,
       cmp_trip_low_cm_low and cmp_trip_low_cm_high (30 samples, mean +- 3 sigma)
     - fixed: both decks simulate gs_cmpbank in the converter's drive, clocked with the frame's boundary
       pattern for two frames before the first read; tools/cmptrip.py reads every trial from the
       waveforms (tests/cases/test_cmptrip.py)
   * - R11
     - The comparator input switches (4u/8u) sit near 0.6 V and lag a ramp with a 13 ns time constant at
       ss_cold; D10 of the -0.45 V level came out wrong on a +5.3 mV residue.
     - high
     - Size or bias those switches for every corner once R9 is mended, with the branch in the amplifier's
       load budget (CB4).
     - row conv_ss_cold: conv_sine's eight near-Nyquist conversions at ss_cold
     - fixed: 20u/40u switches on both sides of the comparator inputs and 0.3 pF a side; conv_sine at
       ss_cold gave 1 LSB (fitted delay 2.32 ns)
   * - R12
     - The input gates' PMOS wells sat on VCM (3.8 pF behind 1 kohm), so the sampling edge kicked VCM to
       0.620 V just as CMFB2 refreshed from it.
     - medium
     - The input gates' wells are on VDDA, so VCM biases no well.
     - VCM and VCMI extremes printed by conv_dc
     - the input gates' wells moved to VDDA; VCM still takes the top-plate and DAC charge, and conv_dc does not print the VCM and VCMI extremes yet
   * - R13
     - sndr misses at ss_cold (43.0 dB): the input gates' tracking delay runs from 1.3 ns at the ends to
       5.4 ns at mid-scale. Every width tried was one finger far outside the model's range (R22).
     - high
     - Plain CMOS transmission gates in fingers of at most 10 um, sized so that the tracking-delay spread
       over 0.35 to 0.85 V stays within 0.4 ns at ss_cold with the 500 ohm source.
     - sndr at every corner; the model's tracking deck simulates the converter's own input network
     - fixed: 120u/240u gates, spread 0.34 ns at ss_cold; sndr met at every corner (README)
   * - R14
     - amp_ac loaded the amplifier with an estimate of the comparators (2 x 15 fF behind a 1u/2u gate) and
       4u/8u feedback and set-B switches, where the converter has a 0.5 pF branch behind 4u/8u and 8u/16u
       switches: the phase margin at ss_cold was 56.8 deg with the real comparator branch.
     - high
     - amp_ac's load is the converter's network, switch for switch, in the step-1 state.
     - project row mdac_pm (bench mdac_loop, steps 1 and 2); amp_pm and ota_pm
     - partly (pending row amp_ac_load): mdac_loop reads the differential loop on gs_core's own network, met
       at every corner (R23); amp_ac's gain and common-mode rows still use the estimate
   * - R15
     - amp_ac took the common-mode phase margin from an unwrapped phase: 465 deg on a CMFB rework, which
       the row would take as met.
     - medium
     - Both margins are folded into -180 to +180 deg before they are taken.
     - tests/cases/test_loopgain.py: a two-pole loop with a delay and a known margin, shifted by +-360 deg
     - fixed
   * - R16
     - One planted circuit fault where two are asked for.
     - medium
     - A second circuit fault aimed at a short bench.
     - signoff faults: cmpbank_low_taps_swapped fails cmp_trip_low_cm_high
     - fixed: the lower comparator's threshold gates swapped in gs_cmpbank; in a patched copy at tt its
       trip reads about +250 mV from -VREF/4
   * - R17
     - The layout is a row placer with a channel router (layout/rows.tcl), with long parallel spines.
     - medium
     - One short Magic script a cell that places each device and draws each wire.
     - layout PNG and the extracted figures
     - open
   * - R18
     - out_cm 34.9 to 51.9 mV and startup 8 to 36 mV off: the gainless SC CMFB2 passes the stage-1 common-mode
       error and its reference error to the output.
     - high
     - A common-mode loop with gain (an error amplifier on CMFB2 or a replica-servoed reference), extracted,
       after R9.
     - out_cm, startup
     - open
   * - R19
     - CI takes 51 to 64 minutes against its 30-minute aim; startup's two 100 us ramps set the end.
     - medium
     - The startup bench's cost, by what its slow ramp must show.
     - CI time in the README
     - open
   * - R20
     - At ss, 1.08 V, -40 C with bcs passives the phase margin is 51.5 deg; at ff, 1.08 V, 85 C the open-loop
       gain is 57 dB and the common-mode loop gain about one.
     - high
     - Mend both and run the crossings again.
     - make crossings
     - partly: the phase margin there is 65.4 deg on the converter's own network (R23), and the
       common-mode loop has 122.1 deg; the open-loop gain fails at ff, 85 C and at ss, 85 C, bcs
   * - R21
     - `make convert` in a fresh clone stops at once: it built the logic but not the amplifier's layout.
     - medium
     - convert builds everything it needs.
     - tests/cases/test_make_convert.py: the plan of `make -n convert` in a fresh clone builds the logic and both layouts before conv_dc
     - fixed
   * - R22
     - gs_sw drew each width as one finger (26 switches with 16u to 80u fingers), four amplifier devices had
       13u fingers and a bias start-up device was 20u long, outside the lv model's 0.15 to 10 um finger
       width and 0.13 to 10 um length. At ss, -40 C and 0.6 V one 80u PMOS finger conducts 1/45,000 of
       eight 10u fingers.
     - high
     - gs_sw takes its finger counts from its widths; the amplifier's wide devices are 6.5u fingers, drawn
       the same; the start-up device is two 10u devices in series. Every bench was run again.
     - `make modelrange` (tools/modelrange.py) in `make test`, on the schematics, the bench decks and the extraction; tests/cases/test_modelrange.py
     - fixed
   * - R23
     - On gs_core's own network the phase margin was 50.5 deg at ff_cold, 50.8 deg at ss_cold with
       the feedback switches in their dead zone.
     - high
     - Stage 2 wider, 0.39 pF and 28 squares, 16u/32u feedback switches.
     - project row mdac_pm
     - fixed
   * - CB1
     - A 30 mV common-mode error at the latch moves both comparator trips by about 27 mV at ss_cold; with
       24 mV of 3-sigma mismatch that is past the 40 mV trip budget.
     - high
     - Output common mode within about 10 mV at the latch instants of D2 to D9, or thresholds that share the
       signal's common mode; cmp_offset sweeps the signal common mode.
     - cmp_offset over the common-mode window
     - open (pending rows cmp_trip_high_cm_low and cmp_trip_low_cm_low): at 0.57 V the trips sit 22.1 and
       -26.9 mV off on average at tt, so mean +- 3 sigma reaches 40.2 and -56.1 mV; at 0.63 V both rows are
       met. The threshold pair does not follow the signal's common mode yet, and out_cm still misses
   * - CB2
     - Threshold capacitors switched to VCM every frame take 31 fC from each ladder tap, so over ten frames
       the threshold span at D1 falls to 113.8 mV.
     - medium
     - D10 from a comparator with no switched threshold, or buffered taps; benches run two or more frames.
     - cmp_offset over frames; conv_dc decisions
     - fixed: no threshold node is switched; D10 has its own comparator
   * - CB3
     - A bootstrap charged only while its gate is off is never charged after power-up, and its NMOS gate to
       bulk reaches VIN + VDD (2.17 V at ff_cold).
     - high
     - No bootstrap: the input gates are plain transmission gates (R13). A bootstrap, if ever used, is
       charged inside reset, in an isolated p-well that follows its source, with a stress row.
     - spice/ holds transmission gates only
     - not applicable: no bootstrap is built
   * - CB4
     - Comparator inputs that track within 1 ns add about 0.5 pF a side of load (22% of the 1.7 pF budget).
     - medium
     - Budget the branch; shrink its capacitor once the thresholds are held, or isolate it.
     - amp_ac (the comparator branch is part of its load) and settle at ss_cold
     - partly: the branch is 20u/40u and 0.3 pF a side behind the comparators' own input (0.5 pF before);
       settle and mdac_loop run on it at every corner, but amp_ac still carries the old estimate (pending
       row amp_ac_load)
   * - CB5
     - The eight DC levels move at most 0.30 V in step 9, while 10% of inputs move more than 0.35 V there.
     - medium
     - A level among the benches' whose last steps move most.
     - conv_dc's levels
     - fixed: conv_dc converts a ninth level, 0.1666 V, just under VREF/3, whose ideal residue swings about
       +-VREF/3 in every step and moves 0.325 V in step 8 and 0.35 V in step 9
