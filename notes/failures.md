# Design failures

Each entry: what failed, the cause, the fix (or the plan where the fix is not in yet).

## CMOS transmission gates have a dead zone at ss_cold
- What: a 1u/2u gs_sw measured 70 kohm at 0.55-0.6 V at ss_cold (1.08 V, -40 C), against 3.2 kohm at
  0.3 V, 2.4 kohm at 0.85 V and 5.1 kohm at 0.6 V at tt (DC sweep of the gate alone).
- Cause: with body effect, Vtn + |Vtp| of the sg13_lv devices at ss, -40 C exceeds the 1.08 V supply, so
  neither half of the gate conducts near mid-rail, where every signal switch of the MDAC sits (0.6 V common
  mode, 0.3-0.9 V swing).
- Fix: the first cut keeps transmission gates, sized for tt. A bootstrapped NMOS switch (gs_bsw, gate at
  V(S) + VDD while on) is being built for the signal-path switches; until it is in, the rows at the slow
  corners are listed as missed in signoff/pending.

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
