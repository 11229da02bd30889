# Guistep

Guistep is a 10-bit, 2 MS/s algorithmic (cyclic) analog-to-digital converter IP on IHP SG13G2, built
only of 1.2 V sg13_lv devices, for the analog inputs of a microcontroller. One fully differential
two-stage Miller amplifier is recycled through nine 1.5-bit steps, V(k+1) = 2 V(k) - Dk VREF, and each
step gets the clock period that its settling needs (variable-period clocking): T, T, T, T, 0.75T, 0.75T,
0.5T, 0.5T, 0.25T after a T of sampling, with T = 62.5 ns, so a conversion fills 32 cycles of the 64 MHz
step clock instead of the 41 that uniform clocking of the same amplifier needs. The residue's polarity is
reversed once, when set B takes step 1's output, so the amplifier's offset cancels over the steps.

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

## Results

Every figure below comes from one whole `.ci/run` in a fresh clone (2026-12-25, 19:34 UTC, commit 4c7c657,
8 cores; nothing beside it but two low-priority scratch simulations in its last five minutes), read from the files signoff writes (build/signoff/guistep/spec/values.csv
and the benches' logs). The amplifier (gs_ota_core, gs_ota_cmfb) is simulated from its drawn layout,
extracted with capacitance only, in every bench that holds it; every other block is simulated from its
schematic with estimated wire loads, so signoff's own table calls these rows "met on the schematic". sndr
and sndr_fast come from the real-number model, with its parameters from block simulations made in the same
bench at the same corner. Every MOS finger is 0.15 to 10 um wide and 0.13 to 10 um long, the range the
kit's model is fitted for (`make modelrange`). The run took 4803 s and ended with gs_ota SIGNOFF PASS and
guistep SIGNOFF OPEN: every missed row is on the pending list (signoff/pending), and each of the four
planted faults was caught. A second whole run in a fresh clone, of commit a244e04 (2026-12-25, 21:13 UTC,
with the project's rows reordered), gave every figure of values.csv the same to the last digit.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|
| dc_levels: nine DC levels (<= 2 LSB) | 0 | 1 | 1 | 1 | met |
| conv_tt: near-Nyquist sine, 8 conversions (<= 2 LSB) | 0 (fitted tracking delay 1.456 ns, aperture 0.410 ns) | - | - | - | met |
| settle: step-1 residue at 55 ns, after the opposite full scale (<= 1 mV) | 0.005 | 0.334 | 0.102 | 0.001 | met |
| amp_gain: open-loop A0 at 0 and +-0.5 V (>= 66 dB) | - | 69.04 (worst of 69.04, 69.04, 71.14) | - | - | met |
| amp_pm: MDAC loop phase margin (>= 55 deg) | 92.0 | 94.5 | 75.0 | 83.5 | met on amp_ac's estimated load, which reads high; the converter's own network is judged by mdac_pm (below) |
| amp_cm_pm: common-mode loop phase margin (>= 45 deg) | 119.7 | 113.5 | 84.2 | 121.7 | met |
| ota_pm: the drawn amplifier alone (>= 55 deg), DRC 0, LVS match | 92.0 | 94.5 | 75.0 | 83.5 | met (SIGNOFF PASS) |
| startup (<= 10 us) | no figure: CM settles 6.7 mV above VCM | no figure: 20.1 mV above | no figure: 31.7 mV above | 0.147 | missed, pending |
| cmp_offset: sigma over 30 samples (<= 15 mV) | 5.72 | - | - | - | met |
| power (<= 1.8 mW), logic included | 0.747 (VDDA 0.576, VDDD 0.171) | - | - | - | met |
| sndr: model, 995.6 kHz at 2 MS/s (>= 56 dB) | 59.17 | 57.96 | 57.49 | 59.54 | met |
| sndr_fast: model, 2.5 MS/s, 80 MHz (>= 58 dB, stretch) | 59.14 | 56.39 | 57.47 | 59.60 | stretch, missed at the slow corners, gates nothing |
| model_agree: model against transistors, nine levels (<= 1 LSB) | 0 | 1 | 1 | 1 | met |
| logic_tb: failures of the logic's bench around the model (0) | 0 | - | - | - | met |
| logic_reset: unknown outputs (0) | 0 | - | - | - | met |
| flow: violations (0), setup and hold slack (>= 0 ns) | 0; 0.501; 0.130 | - | - | - | met |
| conv_offset (project row): mean +- 3 sigma of 10 samples (within +-2 LSB) | -0.36 to +0.30 | - | - | - | met |
| conv_ss_cold (project row): near-Nyquist sine, 8 conversions (<= 2 LSB) | - | - | 1 (fitted delay 2.367 ns, aperture 0.638 ns) | - | met |
| cmp_trip_high_cm_low / cm_high (project rows): upper trip from +VREF/4 at 0.57 / 0.63 V, mean +- 3 sigma of 30 samples (within +-40 mV) | 4.1 to 40.2 / -28.3 to 4.5 | - | - | - | missed at 0.57 V, pending; met at 0.63 V |
| cmp_trip_low_cm_low / cm_high (project rows): lower trip from -VREF/4 at 0.57 / 0.63 V | -56.1 to 2.3 / -18.0 to 33.0 | - | - | - | missed at 0.57 V, pending; met at 0.63 V |
| cmp_disagree (project row): largest distance of a decision on the wrong side of its threshold (<= 40 mV) | 7.52 | 11.69 | 9.97 | 2.92 | met |
| mdac_pm (project row): loop phase margin on the converter's own step-1 and step-2 networks, worst of 0 and +-0.5 V output (>= 55 deg) | 68.47 | 78.72 | 72.90 | 60.41 | met |
| settle_step2 (project row, <= 1.96 mV) | 0.021 | 1.171 | 0.341 | 0.013 | met |
| out_cm (project row): CM at step ends (<= 30 mV from VCM) | 35.78 | 51.10 | 45.70 | 28.49 | missed at three corners, pending |
| out_low / out_high (project rows, 0.3 to 0.9 V at step ends) | 0.41 / 0.83 | 0.42 / 0.84 | 0.41 / 0.84 | 0.41 / 0.83 | met |
| reset_diff (project row, <= 5 mV) | 0.02 | 0.07 | 0.16 | 0.00 | met |

Figures are in the row's unit. amp_ac loads the amplifier with an estimate of the comparator inputs (2 x
15 fF behind a 1u/2u gate) and 4u/8u feedback and set-B switches, and reads the loop gain from a voltage
injection alone. Near the 40 to 70 MHz crossover the feedback path's impedance is not large against the
amplifier's output impedance, so that reading is high. The project's row mdac_pm (bench mdac_loop) reads
the loop on gs_core's own step-1 and step-2 networks, switch for switch, broken at the amplifier's inputs
and read from a voltage and a current injection at 0 and +-0.5 V output. The open-loop gain and the
common-mode loop are still read on the estimate (pending row amp_ac_load). Planted faults, each a patch
applied to a copy: the logic's (DOUT without reset) is caught by logic_reset, the drawn input pair's
pattern by LVS, the capacitor fault (one Cf unit missing) by sndr (33.3 to 34.9 dB where the design gives
57.5 to 59.5 dB), the comparator bank's (the lower comparator's threshold gates swapped) by
cmp_trip_low_cm_high (its trip's mean +- 3 sigma 217 to 263 mV from -VREF/4), and the amplifier layout's (nulling resistors 2
um long) by mdac_pm (47.0 deg at ff_cold). The comparators' trips at a 0.57 V signal common mode are on the
pending list (design review CB1). The datasheet is doc/datasheet.md.

amp_ac and mdac_loop were run at the seven crossings of the specification's ranges on the design of the table
(`signoff sim benches/crossings.toml amp_ac mdac_loop`, see the datasheet): the phase margin on the
converter's own network holds at every crossing (lowest 59.8 deg at ff, 1.32 V, 85 C), and the open-loop
gain misses 66 dB at ff, 85 C (55.7 to 60.2 dB), at tt, 1.32 V, 85 C (65.6 dB), and also at ss, 1.08 V,
85 C with bcs passives, a crossing not in the seven, on the pending list (crossings). The model bench and
conv_dc were run at the crossings on an earlier design only.

![Residue of one conversion at tt](doc/residue_tt.png)

doc/residue_tt.png: the residue V(OUTP) - V(OUTN) of the +0.3 V conversion (code 819) at tt, extracted
amplifier, from conv_dc in the fresh-clone run above; made by `make plots ... CONV_DC=FOLDER` (needs
matplotlib). From step 2 on the residue has the reversed polarity that set B takes from step 1's output.
The dashed lines are the comparator thresholds, the grey lines the step boundaries.

![Model spectrum at ss_cold](doc/model_spectrum.png)

doc/model_spectrum.png: the model's spectrum at ss_cold with the parameters of the model bench in the run
above; made by `make plots`. SNDR 57.49 dB, HD3 -71.4 dBc: with fingered 120u/240u input gates the tracking
delay no longer limits SNDR, noise does.

![Layout of the amplifier](doc/gs_ota_layout.png)

doc/gs_ota_layout.png: gs_ota_core and gs_ota_cmfb as `make layout` draws them, made by `layout/png.py`.

## Set-up and use

Needs, on the machine: ngspice 45 with XSPICE and the Icarus shim (d_cosim), Icarus Verilog, Yosys with
read_slang, Magic, KLayout, Netgen, the IHP SG13G2 kit under $PDK_ROOT, python3 with numpy (and pytest for
the tests), OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME (the logic's flow), and `signoff`, the project's sign-off tool (installed at /opt/signoff; `signoff help`). Only a
last line `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list (signoff/pending), which is not a sign-off.

- Main job, the nine DC levels through the converter on transistors at typical:

      make convert

- Tests (what CI runs: build the logic and the amplifier's layout, the project's own tests, then
  `signoff run` on both configurations in signoff/, then the model-range check of every MOS instance
  the benches simulate, the amplifier's extraction included):

      make test

Records too long for CI run on the model or outside CI: `make model-sweep` (SNDR against input frequency),
`make model-hist` (histogram DNL and INL), `make flow` (the logic's OpenROAD flow alone), `make plots`
(the datasheet's plots, needs matplotlib) and `make crossings` (each block's shortest bench at the crossings
of the specification's ranges). The datasheet is doc/datasheet.md.

CI time of the whole `.ci/run` above (fresh clone, 8 cores, 2026-12-25 19:34 UTC, commit 4c7c657): 4803 s
(80.1 minutes), 511 CPU-minutes (30495 s user and 148 s system, as the run printed); CI's own run of the
same commit took 6919 s. The spec check took 4109 s and the planted faults 659 s after it, most of that the
comparator bank's fault, whose 30 samples of the comparator bench ran about two at a time. All eight cores
were busy for the spec check's first 55 minutes. The four startup corners, one ngspice process of about 44
minutes each, ran from about 10 to 63 minutes, and conv_sine at ss_cold, one 15-minute process started 55
minutes in because signoff starts the runs in the order of the rows, set the spec check's end. With its
row ahead of conv_offset's, the second run (commit a244e04) started it 38 minutes in, but still took 4839 s
(32681 s of CPU time): its spec check ended only 26 s sooner, with startup's last corners and conv_offset's
last samples, and its faults took 714 s. The run is bound by CPU time, so only a shorter bench shortens it.
The latest whole run (fresh clone, 8 cores, 2026-12-26 03:08 UTC, commit 0784293, which differs from 4c7c657
in documents alone) took 5870 s (97.8 minutes, 39653 s user CPU) with the same figures and verdicts: the
same work took 21% more CPU time on that machine, and CI's own runs have taken 4540 to 6919 s.
The 30-minute aim is not met. Nearly all of startup's time is its two
100 us ramps with the 64 MHz CMFB clock. Refreshing the CMFB on one CLKF cycle in four while RST_N is low
cut that to about 11 minutes a corner, but the converter runs then stopped with 'timestep too small' at
some corners, so it is not in the design (notes/failures.md). conv_dc's decks run at xtrtol 3, since at 7
its first deck stops at ss_hot; that takes about 1.4 times as long (design failures). notes/ci_time.md lists
each lever and what it gave.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | hand-written SPICE, one block a file (the leaf cells, gs_sample for set A's sampling network among them, are listed in signoff/guistep.toml), plus the parents gs_ota, gs_core and guistep |
| layout/ | Magic scripts that draw gs_ota_core and gs_ota_cmfb from the kit's device generators |
| rtl/ | gs_logic.sv (step clock generator, conversion control, redundancy correction) and its co-simulation wrapper |
| model/ | the real-number model of the analog core (gs_analog.sv), guistep_model.sv with the converter's ports around gs_logic, and the model's own run bench |
| flow/ | the logic through the stock OpenROAD flow (ihp-sg13g2, slow and fast corners, 5% derate, 80 MHz) |
| benches/ | ngspice decks of the sign-off rows and of the model's block simulations, the logic's bench around the model (logic_tb.sv); conv_bench.inc holds the converter's bench surroundings; crossings.toml adds the crossing corners |
| tools/ | command benches and the project's own measurements (codes, code error, fitted tracking delay, settling, output levels, offset, power, SNDR and distortion, histogram, flow reports), the model's block simulations and plots |
| scripts/ | logic synthesis to kit cells and the netlist converter |
| tests/cases/ | the project's own tests; tests/faults/ holds the planted faults |
| signoff/ | the two sign-off configurations, the locked limits copies and the pending list |
| doc/ | datasheet (datasheet.md), design-review table (design_review.rst) and plots |
| notes/ | design failures met on the way |
