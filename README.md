# Guistep

Guistep is a 10-bit, 2 MS/s algorithmic (cyclic) analog-to-digital converter IP on IHP SG13G2, built
only of 1.2 V sg13_lv devices, for the analog inputs of a microcontroller. One fully differential
two-stage Miller amplifier is recycled through nine 1.5-bit steps, V(k+1) = 2 V(k) - Dk VREF, and each
step gets the clock period that its settling needs (variable-period clocking): T, T, T, T, 0.75T, 0.75T,
0.5T, 0.5T, 0.25T after a T of sampling, with T = 62.5 ns, so a conversion fills 32 cycles of the 64 MHz
step clock instead of the 41 that uniform clocking of the same amplifier needs.

## Block diagram

```
 VINP/VINN --[input TGs]--> set A (Cs,Cf 0.5p/side) <--+          REFP REFN VCM
             |                  | top plates  ^ DAC(Dk) |             |    |   |
             |                  v             |         |   +---------+----+---+--+
             |            +------------+   OUTP/N       |   | gs_dacsel (Dk ->    |
             |            | gs_ota     |------+---------+-->| REFP/REFN/VCM)      |
             |            | 2-stage    |      |  set B (Cs,Cf)                    |
             |            | Miller,    |      |                                   |
             |            | SC CMFB    |      v                                   |
             |            +-----^------+  +-----------+ CMPH,CMPL +-----------+   |
             |                  | IB      | gs_cmp x2 |---------->| gs_logic  |--> DOUT[9:0], DONE
             +--(comparators)-->| gs_bias | +-VREF/4  |           | (rtl/)    |
                                +---------+ +-----^-----+           +-----+-----+
   CLKS 2 MHz ------------------------------------+ latch               | next-state levels,
   CLKF 64 MHz ---------------------------------+ |                     | boundary enables
                                         +------v-v---------------------v------+
                                         | gs_phase: boundary edge from CLKS   |--> every switch gate
                                         | (c0) or enabled CLKF, top plate     |
                                         | first, latch, blank, next phase     |
                                         +-------------------------------------+
```

## Results

Every figure below is from the schematic (hand-written SPICE with estimated wire loads; nothing is drawn
or extracted yet) and names the command that made it; no figure comes from the model, which is not written
yet. `signoff sim` runs one bench; the CI run (`make test`) runs them all at every corner.

| row (limit) | figure | corner | run | status |
|---|---|---|---|---|
| conv_tt: near-Nyquist sine, 8 conversions (<= 2 LSB) | 1 LSB; fitted tracking delay 1.071 ns, aperture 0.403 ns | tt | conv_sine in the fresh-clone `make test` run | met |
| dc_levels: 8 DC levels (<= 2 LSB) | 1 LSB at tt (-0.1 mV gives 511, +0.3 V gives 819) and 1 LSB at ss_hot; 1 LSB at ff_cold; 39 LSB at ss_cold (+0.2002 V level) | tt, ss_hot, ss_cold, ff_cold | conv_dc in the fresh-clone `make test` run | met at tt, ss_hot, ff_cold; missed at ss_cold, pending |
| settle: step-1 residue at 55 ns (<= 1 mV) | 0.0065 / 0.126 / 0.504 / 0.0001 mV (worst of +-0.49 V) | tt / ss_hot / ss_cold / ff_cold | settle command bench in the fresh-clone `make test` run | met |
| amp_gain: open-loop A0 at 0, +-0.5 V (>= 66 dB, ss_hot) | 68.83, 66.71, 66.71 dB | ss_hot | `signoff sim ... amp_ac --corner ss_hot` | met |
| amp_pm: MDAC loop phase margin (>= 55 deg) | 81.96 / 79.36 / 61.68 / 80.30 deg | tt / ss_hot / ss_cold / ff_cold | `signoff sim ... amp_ac --corner C` | met |
| amp_cm_pm: CM loop phase margin (>= 45 deg) | 114.1 / 109.9 / 87.28 / 115.5 deg | tt / ss_hot / ss_cold / ff_cold | `signoff sim ... amp_ac --corner C` | met |
| loop crossover (plan: >= 45 MHz) | 77.97 / 52.21 / 46.16 / 111.3 MHz | tt / ss_hot / ss_cold / ff_cold | `signoff sim ... amp_ac --corner C` | - |
| startup (<= 10 us) | 24.1 us at tt, ss_hot and ss_cold: the output CM settles 7.6 mV (tt) above VCM, outside the 5 mV window | tt, ss_hot, ss_cold | startup bench in the fresh-clone `make test` run | missed, pending |
| cmp_offset: sigma over 30 samples (<= 15 mV) | 8.08 mV | tt | `signoff sim ... cmp_offset --corner tt --samples 30` | met |
| power (<= 1.8 mW) | converter 0.598 mW (VDDA 0.556, VDDD 0.042) over two conversion frames; the synthesised logic on kit transistors drew 0.102 mW in its own run (`bash tests/cases/logic/run.sh --spice`), so about 0.70 mW in all | tt | power command bench (converter part) in the fresh-clone `make test` run; its logic part had not finished at the time of writing | expected met |
| sndr, sndr_fast, model_agree | no figure: the model is not written yet | - | - | pending |
| logic_reset: unknown outputs (0) | 0 of 1257 checks | - | `signoff sim ... logic_reset` | met |
| logic's own bench (not a row) | 3500 passed, 0 failed | - | `bash tests/cases/logic/run.sh` | - |

![Residue of one conversion at tt](doc/residue_tt.png)

doc/residue_tt.png: the residue V(OUTP) - V(OUTN) of the +0.3 V conversion (code 819) at tt, schematic, from
conv_dc in the fresh-clone `make test` run; made by `python3 tools/plot_conv.py RAW 6 doc/residue_tt.png TITLE`
(needs matplotlib). The dashed lines are the comparator thresholds, the grey lines the step boundaries.

CI time of one whole run (`.ci/run` in a fresh clone, 8 cores): not yet recorded in full. The first whole run had not finished after 45 minutes: its converter benches run in parallel at four corners, about 15 ngspice processes on 8 cores, and one whole-converter bench takes 25 to 45 minutes of one core. This is over the 30-minute aim (DR8).

## Set-up and use

Needs, on the machine: ngspice 45 with XSPICE and the Icarus shim (d_cosim), Icarus Verilog, Yosys with
read_slang, the IHP SG13G2 kit under $PDK_ROOT, python3 with numpy (and pytest for the tests), and
`signoff`, the project's sign-off tool (installed at /opt/signoff; `signoff help`). Only a last line
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list
(signoff/pending), which is not a sign-off.

- Main job, the eight DC levels through the converter on transistors at typical:

      make convert

- Tests (what CI runs: build the logic, the project's own tests, then `signoff run` on every
  configuration in signoff/):

      make test

## Layout of the repository

| folder | what |
|---|---|
| spice/ | hand-written SPICE: one block a file (leaf cells listed in signoff/guistep.toml), plus the parents gs_core and guistep |
| rtl/ | gs_logic.sv (step clock generator, conversion control, redundancy correction) and its co-simulation wrapper |
| benches/ | ngspice decks of the sign-off rows; conv_bench.inc is the converter's bench surroundings |
| tools/ | the project's own measurements (gsmeas.py: codes, code error, fitted tracking delay, settling; power.py) |
| scripts/ | logic synthesis to kit cells and the netlist converter |
| tests/cases/ | the project's own tests |
| signoff/ | the sign-off configuration, the locked limits copy, the pending list |
| doc/ | design-review table |
| notes/ | design failures met |
