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

RESULTS_TABLE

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
