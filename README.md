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

Every figure below comes from one whole `.ci/run` in a fresh clone (2026-12-23, 01:45 UTC, 8 cores),
from the files signoff writes (build/signoff/guistep/spec/values.csv and the benches' logs). The amplifier
(gs_ota_core, gs_ota_cmfb) is simulated from its drawn layout, extracted with capacitance only, in every
bench that holds it; every other block is simulated from its schematic with estimated wire loads, so
signoff's own table calls these rows "met on the schematic". No figure comes from the model, which is
not written yet.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|
| dc_levels: eight DC levels (<= 2 LSB) | 1 | 0 | 1 | 1 | met |
| conv_tt: near-Nyquist sine, 8 conversions (<= 2 LSB) | 0 (fitted tracking delay 1.254 ns, aperture 0.410 ns) | - | - | - | met |
| settle: step-1 residue at 55 ns, after the opposite full scale (<= 1 mV) | 0.031 | 0.196 | 0.205 | 0.007 | met |
| amp_gain: open-loop A0 at 0 and +-0.5 V (>= 66 dB) | - | 67.63 (worst of 68.07, 67.63, 71.00) | - | - | met |
| amp_pm: MDAC loop phase margin (>= 55 deg) | 73.4 | 76.4 | 58.0 | 65.9 | met |
| amp_cm_pm: common-mode loop phase margin (>= 45 deg) | 112.6 | 105.6 | 76.1 | 115.2 | met |
| ota_pm: the drawn amplifier's own configuration (>= 55 deg), DRC 0, LVS match | 73.4 | 76.4 | 58.0 | 65.9 | met (SIGNOFF PASS) |
| startup (<= 10 us), from the earlier run (see CI time) | no figure: CM settles 8 mV above VCM | no figure: 22 mV above | no figure: 36 mV above | 0.15 | missed, pending |
| cmp_offset: sigma over 30 samples (<= 15 mV, schematic) | 8.08 | - | - | - | met |
| power (<= 1.8 mW), logic included | 0.636 (VDDA 0.475, VDDD 0.060, logic alone on transistors 0.101) | - | - | - | met |
| conv_offset (project row): mean +- 3 sigma of 10 samples (within +-2 LSB) | -0.44 to +0.38 (mean -0.03, sigma 0.14) | - | - | - | met |
| settle_step2 (project row, <= 1.96 mV) | 0.074 | 0.698 | 0.506 | 0.011 | met |
| out_cm (project row): CM at step ends (<= 30 mV from VCM) | 34.6 | 50.9 | 50.6 | 27.8 | missed at three corners, pending |
| out_low / out_high (project rows, 0.3 to 0.9 V at step ends) | 0.41 / 0.83 | 0.42 / 0.84 | 0.40 / 0.85 | 0.41 / 0.83 | met |
| reset_diff (project row, <= 5 mV) | 0.01 | 0.07 | 0.17 | 0.00 | met |
| logic_reset: unknown outputs (0) | 0 | - | - | - | met |
| sndr, sndr_fast, model_agree, logic_tb, flow rows | - | - | - | - | not built (model, logic bench, flow), pending |

Figures are in the row's unit. The logic's own bench (`bash tests/cases/logic/run.sh`, not a row) gives
3500 passed, 0 failed. The crossings of the specification's ranges have not been run.

![Residue of one conversion at tt](doc/residue_tt.png)

doc/residue_tt.png: the residue V(OUTP) - V(OUTN) of the +0.3 V conversion (code 819) at tt, extracted
amplifier, from conv_dc in the fresh-clone run above; made by `python3 tools/plot_conv.py RAW 6
doc/residue_tt.png TITLE` (needs matplotlib). The residue changes sign after step 2, where the polarity
is reversed. The dashed lines are the comparator thresholds, the grey lines the step boundaries.

![Layout of the amplifier](doc/gs_ota_layout.png)

doc/gs_ota_layout.png: gs_ota_core and gs_ota_cmfb as `make layout` draws them, made by `layout/png.py`.

## Set-up and use

Needs, on the machine: ngspice 45 with XSPICE and the Icarus shim (d_cosim), Icarus Verilog, Yosys with
read_slang, Magic, KLayout, Netgen, the IHP SG13G2 kit under $PDK_ROOT, python3 with numpy (and pytest for
the tests), and `signoff`, the project's sign-off tool (installed at /opt/signoff; `signoff help`). Only a
last line `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list (signoff/pending), which is not a sign-off.

- Main job, the eight DC levels through the converter on transistors at typical:

      make convert

- Tests (what CI runs: build the logic and the amplifier's layout, the project's own tests, then
  `signoff run` on both configurations in signoff/):

      make test

CI time of one whole `.ci/run` in a fresh clone with nothing beside it but the locked limits, on 8 cores,
2026-12-23 01:45 UTC: 2544 s (42.4 minutes), about 260 CPU-minutes (estimated from the run folders' file
times, since the CPU counter of that run printed nothing). This is over the 30-minute aim. The startup
bench is the largest share: on a full machine each corner needed more than 30 minutes and was cut off by
the bench's 30-minute limit (no startup figure came from that run; the startup figures above are from an
earlier fresh-clone run of the same commit but for the input gates' wells, stopped after its startup runs). Its limit is now 60 minutes, so the
next whole run will take longer; it has not been timed yet. notes/ci_time.md lists each lever and what it
gave.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | hand-written SPICE, one block a file (the leaf cells are listed in signoff/guistep.toml), plus the parents gs_ota, gs_core and guistep |
| layout/ | Magic scripts that draw gs_ota_core and gs_ota_cmfb from the kit's device generators |
| rtl/ | gs_logic.sv (step clock generator, conversion control, redundancy correction) and its co-simulation wrapper |
| benches/ | ngspice decks of the sign-off rows; conv_bench.inc holds the converter's bench surroundings |
| tools/ | command benches and the project's own measurements (codes, code error, fitted tracking delay, settling, output levels, offset, power) |
| scripts/ | logic synthesis to kit cells and the netlist converter |
| tests/cases/ | the project's own tests; tests/faults/ holds the planted faults |
| signoff/ | the two sign-off configurations, the locked limits copies and the pending list |
| doc/ | design-review table (design_review.rst) and plots |
| notes/ | design failures met on the way |
