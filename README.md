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

{{RESULTS}}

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

{{CITIME}}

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
