Guistep design review
=====================

The plan was reviewed before any circuit was drawn (findings DR1 to DR11), the first cut was reviewed
on its simulations (R1 to R8), a second reading of the plan added SR1 and SR2, and the plan's changes
for them were read once more (CR1 to CR4). A later change to the output CMFB, a tracking reference for
its refresh, was read the same way (CRM1 to CRM6); the change was then taken out, so those rows record
why. Each finding has a failing case, a severity, the fix or the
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
     - open: sndr missed at ss_cold (HD3 near -43 dBc); the input gates were widened from 20u/40u to
       40u/80u, which meets ss_hot (notes/failures.md)
   * - DR10
     - Step-1 settling was budgeted with the crossover as decay rate, 1.1 pF and 1.5 ns of decision path.
     - high
     - Budget with 0.71 wc at 55 deg, 1.7 pF per side and 2.5 ns of decision path; crossover >= 45 MHz.
     - settle at +-0.49 V, every corner
     - met at every corner, worst 0.197 mV at ss_hot (extracted amplifier)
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
     - open: out_cm 34.9, 51.9, 45.7 and 30.2 mV at tt, ss_hot, ss_cold and ff_cold (extracted); sides and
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
     - fixed: dc_levels 0 or 1 LSB at every corner
   * - R4
     - Startup misses by the output CM alone (8 to 28 mV from VCM).
     - medium
     - Closes with R1.
     - startup
     - open: startup met at ff_cold only (0.147 us); the CM settles 8 to 36 mV above VCM elsewhere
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
       63.6 minutes in the last run with other work beside it; startup sets the end of the run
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
     - settle at ss_cold 0.196 mV extracted, five times inside its limit
   * - CR1
     - Reversing the polarity on every even step moves the output 1.0 V on steps 2, 4, 6 and 8; step 8
       then misses its 0.5T.
     - high
     - Reverse once, at step 1's transfer; only step 2 (a full T) moves up to 1.0 V.
     - settle prints step 2's settling (err2_mv); conv_offset
     - built: settle_step2 met (worst 0.73 mV at ss_hot); amp_ac in the step-2 state not run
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
