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
             |                  |     | gs_cmp x2 |---------->| gs_logic  |--> DOUT[9:0], DONE
             +--(comparators)-->+     | +-VREF/4  |           | (rtl/)    |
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

Every figure below comes from one whole `.ci/run` in a fresh clone with nothing beside it (2026-12-23,
18:11 UTC, commit a5a4eb2, 8 cores), read from the files signoff writes (build/signoff/guistep/spec/values.csv
and the benches' logs). The amplifier (gs_ota_core, gs_ota_cmfb) is simulated from its drawn layout,
extracted with capacitance only, in every bench that holds it; every other block is simulated from its
schematic with estimated wire loads, so signoff's own table calls these rows "met on the schematic". sndr
and sndr_fast come from the real-number model, with its parameters from block simulations made in the same
bench at the same corner. The run passed (exit 0): gs_ota SIGNOFF PASS, guistep SIGNOFF OPEN with every
failure on the pending list. Every figure is the same as in the whole runs of 06:42 and 07:43 UTC, which
had the same circuits.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|
| dc_levels: eight DC levels (<= 2 LSB) | 1 | 0 | 0 | 1 | met |
| conv_tt: near-Nyquist sine, 8 conversions (<= 2 LSB) | 0 (fitted tracking delay 1.254 ns, aperture 0.410 ns) | - | - | - | met |
| settle: step-1 residue at 55 ns, after the opposite full scale (<= 1 mV) | 0.038 | 0.197 | 0.196 | 0.009 | met |
| amp_gain: open-loop A0 at 0 and +-0.5 V (>= 66 dB) | - | 67.63 (worst of 68.07, 67.63, 71.00) | - | - | met |
| amp_pm: MDAC loop phase margin (>= 55 deg) | 73.4 | 76.4 | 58.0 | 65.9 | met |
| amp_cm_pm: common-mode loop phase margin (>= 45 deg) | 112.6 | 105.6 | 76.1 | 115.2 | met |
| ota_pm: the drawn amplifier alone (>= 55 deg), DRC 0, LVS match | 73.4 | 76.4 | 58.0 | 65.9 | met (SIGNOFF PASS) |
| startup (<= 10 us) | no figure: CM settles 8 mV above VCM | no figure: 22 mV above | no figure: 36 mV above | 0.147 | missed, pending |
| cmp_offset: sigma over 30 samples (<= 15 mV) | 8.08 | - | - | - | met |
| power (<= 1.8 mW), logic included | 0.637 (VDDA 0.475, VDDD 0.061, logic alone on transistors 0.101) | - | - | - | met |
| sndr: model, 995.6 kHz at 2 MS/s (>= 56 dB) | 59.27 | 57.38 | 43.03 | 59.53 | missed at ss_cold, pending |
| sndr_fast: model, 2.5 MS/s, 80 MHz (>= 58 dB, stretch) | 59.27 | 56.49 | 41.08 | 59.73 | stretch, gates nothing |
| model_agree: model against transistors, eight levels (<= 1 LSB) | 1 | 1 | 1 | 1 | met |
| logic_tb: failures of the logic's bench around the model (0) | 0 | - | - | - | met |
| logic_reset: unknown outputs (0) | 0 | - | - | - | met |
| flow: violations (0), setup and hold slack (>= 0 ns) | 0; 0.501; 0.130 | - | - | - | met |
| conv_offset (project row): mean +- 3 sigma of 10 samples (within +-2 LSB) | -0.41 to +0.35 | - | - | - | met |
| settle_step2 (project row, <= 1.96 mV) | 0.096 | 0.727 | 0.561 | 0.013 | met |
| out_cm (project row): CM at step ends (<= 30 mV from VCM) | 34.9 | 51.9 | 45.7 | 30.2 | missed, pending |
| out_low / out_high (project rows, 0.3 to 0.9 V at step ends) | 0.41 / 0.83 | 0.38 / 0.84 | 0.32 / 0.85 | 0.41 / 0.83 | met |
| reset_diff (project row, <= 5 mV) | 0.01 | 0.07 | 0.18 | 0.00 | met |

Figures are in the row's unit. Planted faults, each a patch applied to a copy: the logic's (DOUT without
reset) is caught by logic_reset, the amplifier layout's (nulling resistors 2 um long) by amp_pm, and the
drawn input pair's pattern by LVS; the capacitor fault (one Cf unit missing) takes sndr from 59.2 to 33.3 dB
at tt by hand but cannot be judged in CI while sndr misses at ss_cold. The datasheet is doc/datasheet.md.

Crossings of the specification's ranges, run once outside CI with `make crossings` (amp_ac and the model
bench; conv_dc later the same day, see the datasheet): at ss, 1.08 V, -40 C with bcs passives the phase margin
is 51.5 deg (limit 55) and the model's SNDR 44.5 dB; at ff, 1.08 V, 85 C the open-loop gain falls to 57 dB
and the common-mode loop's gain is barely above one (its crossover measure finds nothing above 51 Hz), with
a model SNDR of 56.5 dB; tt with wcs and with bcs passives gives 74.6 and 72.0 deg and 59.4 and 59.1 dB.
conv_dc converts its eight levels within 1 LSB at three crossings (out_cm 60.8, 31.5 and 40.9 mV; the model
2 LSB off at the ss one), and at tt with wcs passives ngspice stopped in the power-up ramp at reltol 1e-3 (run by hand at 1e-4:
1 LSB, 31.5 mV).
These faults are not mended; they are on the pending list. The datasheet has the table.

![Residue of one conversion at tt](doc/residue_tt.png)

doc/residue_tt.png: the residue V(OUTP) - V(OUTN) of the +0.3 V conversion (code 819) at tt, extracted
amplifier, from conv_dc in the fresh-clone run above; made by `make plots ... CONV_DC=FOLDER` (needs
matplotlib). The residue changes sign after step 2, where the polarity is reversed. The dashed lines are
the comparator thresholds, the grey lines the step boundaries.

![Model spectrum at ss_cold](doc/model_spectrum.png)

doc/model_spectrum.png: the model's spectrum at ss_cold with the parameters of the model bench in the run
above; made by `make plots`. The third harmonic is the input gates' level-dependent tracking delay.

![Layout of the amplifier](doc/gs_ota_layout.png)

doc/gs_ota_layout.png: gs_ota_core and gs_ota_cmfb as `make layout` draws them, made by `layout/png.py`.

## Set-up and use

Needs, on the machine: ngspice 45 with XSPICE and the Icarus shim (d_cosim), Icarus Verilog, Yosys with
read_slang, Magic, KLayout, Netgen, the IHP SG13G2 kit under $PDK_ROOT, python3 with numpy (and pytest for
the tests), OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME (the logic's flow), and `signoff`, the project's sign-off tool (installed at /opt/signoff; `signoff help`). Only a
last line `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list (signoff/pending), which is not a sign-off.

- Main job, the eight DC levels through the converter on transistors at typical:

      make convert

- Tests (what CI runs: build the logic and the amplifier's layout, the project's own tests, then
  `signoff run` on both configurations in signoff/):

      make test

Records too long for CI run on the model or outside CI: `make model-sweep` (SNDR against input frequency),
`make model-hist` (histogram DNL and INL), `make flow` (the logic's OpenROAD flow alone), `make plots`
(the datasheet's plots, needs matplotlib) and `make crossings` (each block's shortest bench at the crossings
of the specification's ranges). The datasheet is doc/datasheet.md.

CI time of the whole `.ci/run` above (fresh clone, 8 cores, 2026-12-23 18:11 UTC, commit a5a4eb2): 3819 s
(63.6 minutes), 355 CPU-minutes (21209 s user and 94 s system, as the run printed). Other work (up to
two ngspice processes) ran beside it at times, so the figure is somewhat pessimistic; the
whole run of 07:43 UTC on the same circuits took 3085 s (51.4 minutes) and 305 CPU-minutes. Either is well
over the 30-minute aim. The startup bench is the critical path: its four corners ran side by side for 43
to 51 minutes each, nearly all of it in the two 100 us ramps with the 64 MHz CMFB clock. Refreshing the
CMFB on one CLKF cycle in four while RST_N is low cut that to about 11 minutes a corner, but the converter
runs then stopped with 'timestep too small' at some corners, so it is not in the design (notes/failures.md).
notes/ci_time.md lists each lever and what it gave.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | hand-written SPICE, one block a file (the leaf cells are listed in signoff/guistep.toml), plus the parents gs_ota, gs_core and guistep |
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
