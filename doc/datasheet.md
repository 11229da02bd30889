# Guistep datasheet

Guistep is a 10-bit, 2 MS/s algorithmic (cyclic) ADC for the analog inputs of a microcontroller on IHP
SG13G2. It uses 1.2 V sg13_lv devices only and runs from 1.08 to 1.32 V and from -40 to 85 C. One fully
differential two-stage Miller amplifier is recycled through nine 1.5-bit steps and a final comparison, and
each step gets the clock period its settling needs, so a conversion takes 32 cycles of the 64 MHz step
clock where uniform clocking of the same amplifier needs 41.

The analog core is hand-written SPICE; the amplifier and its common-mode feedback are drawn in Magic and
simulated from their extraction. The step clock generator, conversion control and redundancy correction
are one synthesisable SystemVerilog module (rtl/gs_logic.sv). A real-number SystemVerilog model
(model/guistep_model.sv) with the same ports serves a chip's simulation in Icarus.

## Block diagram

```
 VINP/VINN --[input TGs]--> set A (Cs,Cf 0.5p/side) <--+          REFP REFN VCM
             |                  | top plates  ^ DAC(Dk) |             |    |   |
             |                  v             |         |   +---------+----+---+--+
             |            +------------+   OUTP/N       |   | gs_dacsel (Dk ->    |
             |            | gs_ota     |------+---------+-->| REFP/REFN/VCM)      |
             |            | core+CMFB  |      |  set B (Cs,Cf), crossed in step 1  |
             |            | (drawn)    |      |                                   |
             |            +-----^------+      v                                   |
             |                  | IB  +-----------+ CMPH,CMPL +-----------+       |
             |                  |     | gs_cmpbank|---------->| gs_logic  |--> DOUT[9:0], DONE
             +--(comparators)-->+     | +-VREF/4,0|           | (rtl/)    |
                            gs_bias   +-----^-----+           +-----+-----+
   CLKS 2 MHz ------------------------------+ latch                 | next-state levels,
   CLKF 64 MHz ---------------------------+ |                       | boundary enables
                                   +------v-v-----------------------v------+
                                   | gs_phase: boundary edge from CLKS     |--> every switch gate,
                                   | (c0) or enabled CLKF, top plate first,|    CMFB refresh clock
                                   | latch, blank, next phase; steps 1, 2  |
                                   +---------------------------------------+
```

Set A samples the input while set B is cleared. In step 1 set A amplifies and set B samples the residue;
the sets then swap at every step. The two comparators (thresholds at +-VREF/4) give a 1.5-bit decision Dk
in every step, and the residue follows V(k+1) = 2V(k) - Dk VREF. A third comparator, whose two threshold
gates sit on the ladder's mid tap, takes the final decision D10 on the sign of V10; it is clocked for D10
only, and its output reaches the logic on CMPH for that cycle. No threshold node is switched, and the
ladder taps carry 1 pF each. The code is floor(N/2) with
N = sum Dk 2^(10-k) + D10 + 1024, which is exactly floor(512 (1 + Vd / 0.5 V)) while the residue stays
within VREF, so +0.3 V gives 819 and -0.1 mV gives 511.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | analog supply |
| VDDD | supply | equal to VDDA | logic and switch drivers |
| VSS | ground | 0 V | one ground |
| VINP, VINN | input | 0.6 V common mode, 1.0 Vpp differential full scale | sampled on the CLKS rising edge; a 500 ohm source per side was simulated |
| REFP, REFN | input | 0.85 V and 0.35 V (VREF = 0.5 V) | decoupled on chip by 3.8 pF each and 3.8 pF across; a 50 ohm source was simulated |
| VCM | input | 0.6 V | capacitor plates and the DAC's zero level only, no DC current; 3.8 pF on chip; a 1 kohm source was simulated |
| CLKS | input | logic level | 2 MHz sample clock; its rising edge is the sampling instant and starts cycle c0 |
| CLKF | input | logic level | 64 MHz step clock, phase-locked, a rising edge within 1 ns of each CLKS rising edge (both orders were simulated) |
| RST_N | input | logic level | asynchronous reset, active low; the first conversion after its release is valid |
| DOUT[9:0] | output | logic level | code, valid from c28 (437.5 ns after the sampling edge) and held for one frame |
| DONE | output | logic level | high for cycle c27 to c28 of each conversion |

## Conversion frame

A frame is 32 cycles (c0 to c31) of CLKF, 15.625 ns each, with T = 62.5 ns.

| phase | cycles | length | amplifies | samples |
|---|---|---|---|---|
| sampling | c28 to c31 of the previous frame | T | (amplifier reset) | set A and the comparators track VIN |
| step 1 | c0 to c3 | T | set A | set B (crossed) |
| step 2 | c4 to c7 | T | set B | set A |
| step 3 | c8 to c11 | T | set A | set B |
| step 4 | c12 to c15 | T | set B | set A |
| step 5 | c16 to c18 | 0.75T | set A | set B |
| step 6 | c19 to c21 | 0.75T | set B | set A |
| step 7 | c22 to c23 | 0.5T | set A | set B |
| step 8 | c24 to c25 | 0.5T | set B | set A |
| step 9 | c26 | 0.25T | set A | - |
| final decision and reset | c27 | 0.25T | - | - |

## Results

The figures come from one whole sign-off run in a fresh clone (2026-12-25, 19:34 UTC, commit 4c7c657,
the run the README's table gives). Source: "extracted" means the drawn amplifier from its C-only
extraction with every other block from its schematic and estimated wire loads; "model" means the
real-number model with parameters from block simulations made in the same bench at the same corner.
Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs), ff_cold
(1.32 V, -40 C, bcs).

| parameter | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| resolution, conversion rate | 10 bit, 2 MS/s | 10 bit, 2 MS/s | | | | design |
| latency (sampling edge to DOUT valid) | | 437.5 ns | | | | design |
| nine DC levels, worst code error | <= 2 LSB | 0 | 1 | 1 | 1 | extracted |
| near-Nyquist sine, 8 conversions, worst code error | <= 2 LSB | 0 | | | | extracted |
| tracking delay, fitted over the sine | | 1.456 ns | | | | extracted |
| aperture (CLKS edge to top-plate opening) | | 0.410 ns | | | | extracted |
| step-1 residue error 55 ns after the step start | <= 1 mV | 0.005 | 0.334 | 0.102 | 0.001 | extracted |
| step-2 residue error 55 ns after the step start | <= 1.96 mV | 0.021 | 1.171 | 0.341 | 0.013 | extracted |
| amplifier open-loop gain, worst of 0 and +-0.5 V output | >= 66 dB (ss_hot) | 77.55 | 69.04 | 81.18 | 82.28 | extracted |
| loop phase margin, MDAC configuration (estimated comparator load, reads high) | >= 55 deg | 92.0 | 94.5 | 75.0 | 83.5 | extracted |
| loop phase margin on the converter's own step-1 and step-2 networks, worst of 0 and +-0.5 V output | >= 55 deg | 68.47 | 78.72 | 72.90 | 60.41 | extracted |
| common-mode loop phase margin | >= 45 deg | 119.7 | 113.5 | 84.2 | 121.7 | extracted |
| start-up time from the supply at 90% | <= 10 us | missed | missed | missed | 0.147 us | extracted |
| output common mode at step ends, worst distance from VCM | <= 30 mV | 35.78 | 51.10 | 45.70 | 28.49 | extracted |
| either output at step ends | 0.3 to 0.9 V | 0.41 to 0.83 | 0.42 to 0.84 | 0.41 to 0.84 | 0.41 to 0.83 | extracted |
| comparator offset, sigma of 30 mismatch samples | <= 15 mV | 5.72 | | | | schematic |
| comparator trips at a 0.57 / 0.63 V signal common mode, mean +- 3 sigma of 30 samples | within +-40 mV | upper 4.1 to 40.2 / -28.3 to 4.5, lower -56.1 to 2.3 / -18.0 to 33.0 | | | | schematic |
| largest distance of a comparator decision on the wrong side of its threshold | <= 40 mV | 7.52 | 11.69 | 9.97 | 2.92 | extracted |
| near-Nyquist sine at ss_cold, 8 conversions, worst code error | <= 2 LSB | | | 1 | | extracted |
| converter offset, mean +- 3 sigma of 10 mismatch samples | within +-2 LSB | -0.36 to +0.30 | | | | extracted |
| power, logic included | <= 1.8 mW | 0.747 | | | | extracted |
| SNDR, 995.6 kHz at 0.49 V peak, 2 MS/s | >= 56 dB | 59.17 | 57.96 | 57.49 | 59.54 | model |
| SNDR at 2.5 MS/s, 80 MHz step clock (stretch) | >= 58 dB | 59.14 | 56.39 | 57.47 | 59.60 | model |
| model against transistors, nine levels | <= 1 LSB | 0 | 1 | 1 | 1 | model and extracted |
| logic through the OpenROAD flow at 80 MHz: violations, setup and hold slack | 0, >= 0, >= 0 ns | 0, 0.501 ns, 0.130 ns | | | | flow, slow and fast Liberty with 5% derate |

Three rows are missed. At start-up the output common mode settles 6.7, 20.1 and 31.7 mV above VCM at tt, ss_hot
and ss_cold, outside the 5 mV window, while the bias settles (9.88 uA at tt, 6.07 uA at ss_cold). At the
step ends the output common mode is up to 51.1 mV from VCM (ss_hot). Both come from the
switched-capacitor CMFB, which holds the output common mode as a level shift of its control voltage and has
no gain of its own (the reasons and the attempts are in the project's failure notes). At a 0.57 V signal
common mode the comparators' trips miss their +-40 mV (upper mean + 3 sigma 40.2 mV, lower mean - 3 sigma
-56.1 mV): the threshold pair sits at the ladder's 0.6 V while the signal's common mode is 30 mV lower
(design review, finding CB1). The first loop phase
margin in the table is read on an estimate of the comparator load from a voltage injection alone, which
reads high. The second is read on the converter's own step-1 and step-2 networks, switch for switch, from a
voltage and a current injection at the amplifier's inputs (bench mdac_loop); it is the one that judges the
loop.

## Power

Power was simulated at tt, 1.2 V and 2 MS/s over two conversions (+0.3 V and -0.1 V), with the
co-simulated logic for the converter and the synthesised gs_logic alone on kit-cell transistors for the
logic's share (bench power in the fresh-clone run of 2026-12-25, 19:34 UTC, commit 4c7c657, the run of
the Results section).

| supply | what it feeds | power |
|---|---|---|
| VDDA | amplifier with its CMFB and bias generators, gs_bias, comparators | 0.576 mW |
| VDDD (converter) | gs_phase, the switch drivers and gs_dacsel | 0.069 mW |
| VDDD (logic) | gs_logic, synthesised to kit cells | 0.102 mW |
| total | | 0.747 mW |

The split by block inside VDDA was not simulated separately. The plan's budget for it is 0.42 mW for the
amplifier, 0.04 mW for gs_bias and 0.05 mW for the comparators, 0.51 mW in all, against the 0.576 mW
simulated; the amplifier's stage 2 was made a quarter wider for the loop's phase margin after those
budgets were set.

## Noise and distortion

The noise figures are an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the model adds noise as Gaussian samples: the input kT/C of set A at each sampling edge, the
residue kT/C of each step, and the amplifier's noise, integrated from .noise of the amplifier in the step-1
MDAC state at the corner and applied once per step. At tt the amplifier contributes 404 uV rms at a step's
output (482, 591 and 361 uV at ss_hot, ss_cold and ff_cold), about 202 uV referred to the input after step
1's gain of 2; with 282 uV of quantization and 91 uV of input kT/C that gives about 59.7 dB for a 0.49 V
peak sine, against the model's 59.17 dB at tt, which has the later steps' noise and the distortion too. Left out: flicker-noise correlation from step to step, the
noise of the references, VCM and supplies, comparator noise (the redundancy absorbs it in every decision but
D10) and clock jitter at the sampling edge.

Distortion comes from the input gates, whose resistance depends on the level. They are plain CMOS
transmission gates of 120u/240u in 10 um fingers with their wells on the rails. Over 0.35 to 0.85 V a side,
behind the 500 ohm source, their tracking delay spreads by 0.34 ns at ss_cold and 0.13 ns at tt (scratch
deck of the sampling network). The model bench's tracking simulation fits the delay as t0 + t2 vd^2. From
the model's spectrum at 995.6 kHz at ss_cold, THD is -71.1 dBc (HD3 -71.4 dBc, HD2 -90.7 dBc), so noise
sets the SNDR there. SNDR stays flat with input frequency: 57.7 dB at 3.4 kHz and 57.6 dB at 1 MHz at
ss_cold, 59.0 to 59.3 dB at tt (`make plots`, the model bench's parameters of the run above). Earlier
figures of a 43 dB SNDR at ss_cold came from one-finger gates far outside the range where the kit's MOS
model holds.

## What changed from the published clocking scheme, and why

The published scheme ("An improved algorithmic ADC clocking scheme", sections 3 and 4) gives each step of
a 1-bit-per-step algorithmic ADC the period its settling needs, built from four periods (T, 0.75T, 0.5T and
0.25T), takes the first step's timing straight from the external clock, and was shown in MATLAB only. What
was carried over and what was changed here:

- The four periods are kept and placed on the 64 MHz grid: a step lasts 4, 3, 2 or 1 cycles of CLKF, so
  the generator is a cycle counter with a schedule table and no analog delay. Nine steps of T, T, T, T,
  0.75T, 0.75T, 0.5T, 0.5T and 0.25T after a sampling phase of T fill 31 of the 32 cycles, and the last
  cycle holds the final comparison and the reset.
- The steps are 1.5-bit instead of 1-bit. The redundancy absorbs comparator offsets of tens of mV, which
  a single comparator at zero could not, and keeps the residue inside +-VREF. A final comparison at zero
  (D10) replaces a tenth 1.5-bit step, because a 1.5-bit last decision shifts every code edge by a quarter
  of an LSB.
- The sampling edge comes from CLKS itself, with no retiming through the logic, as the paper does for its
  first step. gs_logic finds c0 by sampling CLKS on the falling CLKF edge, and every switch edge of a
  boundary follows from the one before it through transistor delays, so the order never depends on which
  of the two coincident clock edges comes first.
- The residue's polarity is reversed once, when set B takes step 1's output (crossed sampling switches in
  step 1 only, the step-2 DAC select negated, D3 to D10 negated in the logic). With one polarity every step
  adds twice the amplifier's offset and the converter's offset is about 2 Vos; reversed once it cancels to
  about Vos/256, which is what meets the untrimmed 2 LSB with the input pair's mismatch.
- The common-mode feedback is switched-capacitor and is refreshed at step boundaries only, plus on every
  CLKF cycle while the amplifier is in reset, so a refresh never lands inside a step's settling.

Speed-up over uniform clocking of the same amplifier: uniform clocking gives every step the first step's T,
which is 4 + 36 + 1 = 41 cycles (640.6 ns, 1.56 MS/s) against 32 cycles (500 ns, 2 MS/s), so the schedule
converts 1.28 times as fast (the paper's four-period example gives 1.54 times for ten 1-bit steps, where
our sampling phase and final cycle are counted too). This figure is the schedule's cycle count. A
uniform-clock variant of the converter was not built or simulated; what the runs show is that the
schedule converts: dc_levels converts the nine levels within 1 LSB at every corner with the schedule
above, and settle reads step 1's residue within 0.334 mV and step 2's within 1.171 mV of their final values
55 ns after the step start at the worst corner (ss_hot).

## Crossings

Each block's shortest benches were run once, outside CI, at the crossings of the specification's ranges
(`make crossings`, benches/crossings.toml). On the design of the Results section amp_ac and mdac_loop were run on 2026-12-25,
one crossing at a time (`signoff sim benches/crossings.toml amp_ac mdac_loop --corner C`), with the
amplifier from its C-only extraction. The model bench (whose block simulations cover the amplifier,
comparators, input gates and capacitors) and conv_dc (nine DC levels on transistors, and the model on the
same levels) were run at the first four crossings on 2026-12-23, with the design before its input gates,
bias start-up device, compensation and stage 2 changed; those two columns were not run again since.

| crossing | open-loop gain | phase margin, estimated load | phase margin, own network (mdac_pm) | CM phase margin | SNDR (model, earlier design) | conv_dc, earlier design: error, out_cm, agreement |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, bcs passives | 80.0 to 81.2 dB | 68.2 deg | 65.4 deg | 76.5 deg | 44.5 dB (limit 56) | 1 LSB, 60.8 mV (limit 30), 2 LSB (limit 1); lowest output 0.296 V |
| ff, 1.08 V, 85 C, bcs passives | 55.7 to 58.5 dB (limit 66) | 87.5 deg | 67.5 deg | 122.1 deg | 56.5 dB | 1 LSB, 31.5 mV, 1 LSB |
| tt, 1.2 V, 27 C, wcs passives | 78.0 to 78.8 dB | 93.6 deg | 69.3 deg | 121.2 deg | 59.4 dB | stopped with 'timestep too small' 29 ns into the power-up ramp; run again by hand at reltol 1e-4: 1 LSB, 31.5 mV (model not run) |
| tt, 1.2 V, 27 C, bcs passives | 77.0 to 77.9 dB | 90.1 deg | 68.4 deg | 118.1 deg | 59.1 dB | 1 LSB, 40.9 mV, 1 LSB |
| ff, 1.32 V, 85 C, bcs passives | 59.3 to 60.2 dB (limit 66) | 81.0 deg | 59.8 deg | 124.8 deg | not run | not run |
| tt, 1.32 V, 85 C | 65.6 to 66.5 dB (limit 66) | 85.6 deg | 63.0 deg | 124.4 deg | not run | not run |
| ff, 1.32 V, -40 C, wcs passives | 82.8 to 83.4 dB | 85.2 deg | 61.4 deg | 124.9 deg | not run | not run |

The phase margin on the converter's own network holds at every crossing, lowest at ff, 1.32 V and 85 C
(59.8 deg); amp_ac on its estimated load reads it 2.8 to 24.3 deg higher. The open-loop gain misses 66 dB hot at
fast transistors (55.7 dB at 1.08 V, 59.3 dB at 1.32 V), at tt, 1.32 V, 85 C (65.6 dB at +-0.5 V output),
and also at ss, 1.08 V, 85 C with bcs passives, a crossing that is not in the table; 66 dB is the ss_hot
corner's row, and the gain at the crossings is not mended yet. On the earlier design, at ss, -40 C with bcs
passives, the model's SNDR was 44.5 dB and it disagreed with the transistors by 2 LSB on one level; on
transistors every crossing that ran converted the levels within 1 LSB, and the output common mode missed its
30 mV as at the corners. The wcs crossing's converter run stopped in its 50 ns supply ramp at reltol 1e-3
with xtrtol 7; with reltol 1e-4 by hand the same decks converted the levels within 1 LSB.

## Integration notes

- Hold RST_N low for at least 20 CLKF cycles after the supply is up. The CMFB is refreshed from CLKF during
  reset and its capacitors are precharged at the start of reset, so the first conversion after release is
  valid and no conversion needs to be discarded.
- CLKF must be running during reset.
- Drive VINP and VINN from a source of 500 ohm or less per side. The two input gates of each side put about
  1.2 pF of their own on that input while they track and 0.4 pF while they are open (AC at tt).
- REFP, REFN and VCM see switched-capacitor loads only; the on-chip decoupling keeps a step's reference
  error below about 1% of its charge with a 50 ohm source.

## Plots

![Output spectrum of the model at ss_cold](model_spectrum.png)

model_spectrum.png: the model's output spectrum at ss_cold, 4096 conversions of a 995.6 kHz sine at 0.49 V
peak, 2 MS/s, parameters from the model bench's block simulations at that corner (the model bench of the run above); made by
`make plots`.

![SNDR against input frequency, model](model_sndr_fin.png)

model_sndr_fin.png: SNDR against input frequency from the model at tt and ss_cold, same record length and
amplitude, the 56 dB limit dashed; made by `make plots`.

![Residue of one conversion on transistors](residue_tt.png)

residue_tt.png: the residue V(OUTP) - V(OUTN) of the +0.3 V conversion (code 819) at tt on transistors
with the extracted amplifier, conv_dc in the run above. From step 2 on the residue has the reversed
polarity that set B takes from step 1's output. The dashed lines are the comparator thresholds, the grey lines the step boundaries.

![Layout of the amplifier](gs_ota_layout.png)

gs_ota_layout.png: gs_ota_core and gs_ota_cmfb as `make layout` draws them (layout/png.py).
