# CI time: the levers and what each gave

The first cut's whole `.ci/run` took 140 minutes and 635 CPU-minutes on 8 cores. Each lever below was
measured on its own, at tt, on one core, with other work running beside it on the machine (so the times
are a few tens of percent pessimistic).

| lever | before | after | how it was checked |
|---|---|---|---|
| `set xtrtol=7` before every converter transient (ngspice cuts trtol to 1 for the whole circuit once an XSPICE device is in it) | about 4 to 5 CPU-minutes a conversion | 2.0 CPU-minutes a conversion (reltol 1e-4) | one conversion of -0.45 V: same code, residues within 0.1 mV |
| reltol 1e-3 in the converter transients (the configuration's 1e-4 stays for every other deck) | 2.0 CPU-minutes a conversion | 0.9 CPU-minutes a conversion | the same conversion: same code (50), step-1 residue 0.08 mV apart, step-7 residue 1.4 mV apart (0.02 mV at the input) |
| converter benches start from a 0.75 us power-up and reset, not 2.25 us (the startup bench covers power-up) | 77 s before the first sampling edge (reltol 1e-3) | not timed on its own: conv_dc at tt took 8.5 minutes for its eight conversions | conv_dc at tt: 1 LSB, as before |
| settle: one process a corner, the settled value from the same run (the step clock slowed after 55 ns), four conversions in sequence | four processes of 6 to 15 minutes a corner | one process of about 4 to 7 minutes a corner | step-1 error at tt 0.010 mV (first cut 0.0065 mV, from another sequence) |
| power: the logic alone on transistors with an explicit 1 ns step limit and a run that starts 0.625 us later (its own reset needs a few cycles only) | 55 minutes for the logic (0.1 ns step cap, 1.77 us) | 14.5 minutes (1.145 us) | total_mw 0.6962 at tt, the same to four digits as the 1.77 us run |
| one ngspice process a run: signoff runs the benches side by side on the machine's cores, the command benches start their processes one after another, and the two configurations run one after the other | up to 17 ngspice processes on 8 cores | at most 8 | process lists during the CI run |

The logic alone does not run at reltol 1e-3: with the 1 ohm supply it stops with 'timestep too small' at
node vddd, about 0.5 ns after a falling CLKF edge, with trap or gear, with or without the supply's
decoupling capacitor and with rshunt; it runs at 1e-4 only, which is why its run is shortened instead.

The startup bench now ends 3 us after its ramp rather than 15 us, with reltol 1e-3: 24 CPU-minutes a
corner became about 18. Its two 100 us ramps are about 90% of that, 6,600 cycles of the 64 MHz CMFB refresh
clock each at about 30 time points a cycle. They were not shortened further, because the ramp and the clock
are what the row shows, so startup is now the largest single share of CI time (about 72 CPU-minutes).

One whole fresh-clone run on 2026-12-23 took 2544 s (42.4 minutes) and about 260 CPU-minutes: startup
about 120 (four corners cut off at 30 minutes each), conv_dc 48, settle 26, conv_offset 21, power 16,
cmp_offset 14, conv_sine 12, amp_ac 1 (run folders' file times). The 30-minute aim is not met. The next
levers are the startup bench's cost and power's place at the end of the run queue (its logic run alone is
15 minutes and starts after the 30 comparator samples).

Solver settings tried on the startup bench's 100 us ramp at ss_cold (10 us of it, one process, other work
beside it): the deck as it is 72 s; trtol 20, 68 s; KLU, 70 s; trap, 78 s; KLU and trap, 71 s; the CMFB
clock as a smooth tanh-shaped wave instead of 200 ps ramps, 74 s. About 28 time points a clock cycle and 2.5
Newton iterations a point, with 85% of the time in loading the devices (PSP through OSDI), so no solver
option helps; only fewer clock cycles would, which is what the row shows.

The whole fresh-clone run of 2026-12-23 06:42 UTC took 3509 s (58.5 minutes) and 364 CPU-minutes. New in it:
the model bench (about 1.5 CPU-minutes a corner), conv_dc as two processes of four levels a corner plus the
model's block simulations (about 16 CPU-minutes a corner), the logic's OpenROAD flow (2 minutes) and the
capacitor fault's model runs. startup ran about 44 minutes a corner, four corners side by side, and set the
end of the run; the other benches were done about 15 minutes before it.

Levers after that run, each measured at tt beside two to four other ngspice processes:

| lever | before | after | how it was checked |
|---|---|---|---|
| the CMFB refreshed on one CLKF cycle in four while RST_N is low (gs_phase), and the startup bench clocked the same (taken out again, see below) | startup about 44 minutes a corner in the whole run, about 25 alone | 11.2 minutes at tt, 10.2 at ff_cold | startup at tt: the same settled common mode (7.6 mV above VCM, no t_us); ff_cold met, 0.49 us; conv_dc at tt unchanged (1 LSB, out_cm 35.0 mV against 34.9, reset 0.01 mV, agree 1) |
| power's logic run at reltol 3e-4 (1e-3 stops with 'timestep too small', with or without the 1 ohm supply; taken out again, see below) | 13.2 minutes for the logic alone | 9.1 minutes alone, 8.3 in the bench | the logic's power 0.1019 against 0.1009 mW; power 0.6394 mW at tt |
| conv_dc's two transistor runs and the model's block simulations one after the other, not two at once (signoff already runs a bench on every core, so two at once put up to 12 processes on 8 cores) | two processes side by side | one at a time | the model bench at tt: 75 s, sndr 59.27 dB as before |
| cmp_offset: 12 trials (10 halvings of 60 mV, a last step of 59 uV) instead of 16 | about 28 s a sample | 21 s | the nominal sample's offset 1.85 mV |

In the whole run of 07:43 UTC the power bench was started at 1094 s, after the comparator's 30 samples,
since signoff starts the runs in the order of the rows; with startup shorter it is power that sets the end.

The refresh divider was taken out again: the converter runs stopped with 'timestep too small' in its
flip-flops at reltol 1e-3, and at 3e-4 conv_dc still stopped at ff_cold where the counter is released
(design failures). At 3e-4 the converter decks also cost more: settle at tt took 7.3 minutes at 1e-3
beside five other runs and 10.5 minutes at 3e-4 beside three, with 42% more time points. The startup bench is back at its 64 MHz clock and is again the largest share
of CI time.

Power's logic run is back at the configuration's reltol 1e-4: at 3e-4 it stopped with 'timestep too small'
at node vddd 540 ns into the run in the fresh-clone run of 17:08 UTC, once the converter run before it (whose
waveforms drive it) was back without the refresh divider.

The whole fresh-clone run of 2026-12-23 18:11 UTC (commit a5a4eb2) took 3819 s (63.6 minutes) and 355
CPU-minutes, with other work (up to two ngspice processes) beside it at times. startup ran from 590 s to
3150 to 3640 s, four corners side by side, and set the end; power's logic run at 1e-4 took 14 minutes.


The whole fresh-clone run of 2026-12-24 03:10 UTC (commit 37eb708) took 4633 s (77.2 minutes) and 420
CPU-minutes. startup ran from about 12 minutes to the end of the spec check, four corners side by side, and
its ss_cold and ff_cold cases took about 55 minutes each; the datasheet plots ran beside it for a few
minutes at the lowest priority. amp_ac's tables and the model's block simulations made no visible
difference.

The whole fresh-clone run of 2026-12-24 06:19 UTC (commit ab6ecfb) took 5903 s (98.4 minutes) and 377
CPU-minutes, with two to six single-threaded ngspice runs of other work beside it for most of its length
(load average 11 to 17 on the 8 cores), so its time says little about CI alone. It ended with gs_ota
SIGNOFF PASS and guistep SIGNOFF OPEN.

The whole fresh-clone run of 2026-12-24 07:43 UTC (commit 8af0e16) took 4916 s (81.9 minutes) and 427
CPU-minutes, with up to four single-threaded scratch runs beside it in its first 40 minutes. New in it: the
comparator bench at about 52 s a sample (21 s before), conv_sine at ss_cold, conv_dc's ninth level and the
comparator bank's fault (30 more samples of the comparator bench). startup again set the end.

A whole fresh-clone run of 2026-12-24 16:50 UTC, with the comparator batteries and chgtol 1e-16 on every
converter deck, was stopped after 63 minutes: its converter decks ran about 3.5 times as long as before
(conv_dc's first deck 1950 to 2090 s a corner, conv_sine at tt 3713 s), so startup's third corner
began only 62 minutes in and its fourth had not begun; at about 45 minutes a startup corner and 11 minutes
for the fault check, the run was heading past 120 minutes. That tolerance is not used.

The whole fresh-clone run of 2026-12-25 06:30 UTC (commit dc969fd, stage 2 widened) took 4021 s (67.0
minutes) and ended with gs_ota SIGNOFF PASS and guistep SIGNOFF OPEN.

A whole fresh-clone run of 2026-12-25 09:31 UTC (commit f4fa723), with conv_dc's decks at xtrtol 1, was
stopped after 150 minutes in its planted faults. Its conv_dc decks took 29 to 34 minutes each, two a corner
one after the other, so the four startup corners began only 18 to 33 minutes in; the benches after them
(power 41 minutes, conv_offset, conv_sine at ss_cold) then ran beside scratch runs for the last half hour.

The whole fresh-clone run of 2026-12-25 19:34 UTC (commit 4c7c657: 68u stage-2 sources, conv_dc at xtrtol
3) took 4803 s (80.1 minutes) and 511 CPU-minutes, with nothing beside it but two scratch simulations at
the lowest priority in its last five minutes; CI's own run of the same commit
took 6919 s. From the process list, read once a minute from 12 minutes on: startup about 180 CPU-minutes
(four processes of about 44 minutes), conv_dc about 90, conv_offset about 70 (ten samples of about 7
minutes), conv_sine about 40 (tt 14 and ss_cold 15 minutes), settle about 30, power about 25 and the
comparator bench 26 in the spec check and 26 again in its fault. All eight cores were busy until about 55
minutes. conv_sine at ss_cold started then, last in the queue, and ran alone for its last 6 minutes; the
spec check ended at 4109 s. The faults took 659 s after it, the comparator bank's fault running its 30
samples about two at a time.

| lever | before | after | how it was checked |
|---|---|---|---|
| conv_ss_cold's row ahead of conv_offset's in signoff/guistep.toml, so its single 15-minute run starts with the offset's samples and not after them | conv_sine at ss_cold started 55 minutes in and set the spec check's end; whole run 4803 s, spec check 4109 s | started 38 minutes in; whole run 4839 s, spec check 4083 s, faults 714 s (659 before) | the whole fresh-clone run of 2026-12-25 21:13 UTC (commit a244e04), nothing beside it, every figure the same to the last digit; startup's last corners and conv_offset's last samples now end the spec check, so the run is bound by CPU time |
