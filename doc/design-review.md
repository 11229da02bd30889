# Guistep: design-review table

One row for each finding of the plan's design review (Guistep design review of the plan, findings DR1 to
DR11), with the bench, row or test that shows its fix in this project, or 'not yet' with the part that will.
Where a figure is quoted, the run that made it is named in the README's table of results.

| id | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| DR1 | amplifier offset piles up over the steps | input pair sized for sigma(Vos) <= 0.85 mV (gs_ota) | project row conv_offset (10 fixed-seed samples at tt, input-referred error from the decisions and the ninth residue) | not yet: conv_offset bench is listed in signoff/pending |
| DR2 | conv_sine scored tracking delay as conversion error | ideal code taken at the measured top-plate opening less one tracking delay fitted over the eight conversions | conv_sine prints delay_ns and aperture_ns; tests/cases/test_gsmeas.py recovers known delays of +1.0, +2.5 and -1.0 ns from quantised codes | shown |
| DR3 | a 1.5-bit final decision shifts every code edge by 0.25 LSB | the upper comparator's thresholds switch to VCM during step 9 (gs_core, FING/FINBG); D10 = sign(V10); N = sum Dk 2^(10-k) + D10 + 1024, code = floor(N/2) (rtl/gs_logic.sv) | conv_dc level at -0.1 mV (ideal 511); the logic's own Icarus bench checks code edges around zero and +-VREF/4 | shown: 511 at tt, ss_hot and ff_cold |
| DR4 | the recurrence sign differs from the specification's | Dk = -D(k): V(k+1) = 2V(k) - Dk VREF, Dk = +1 connects Cs(P) to REFP | conv_dc level at +0.3 V (ideal 819); the logic's own bench (known answer 819) | shown: 819 at tt and ff_cold (820 at ss_hot, within the row) |
| DR5 | coincident CLKS and CLKF edges: c0 found by a race | gs_logic samples CLKS on the falling CLKF edge; gs_phase takes every c0 edge from the CLKS edge itself (BCLK = CLKS & ENS) | conv_dc runs with CLKF leading CLKS by 1 ns, settle with CLKF lagging by 1 ns; the logic's own bench runs both skews | shown |
| DR6 | start-up threshold unreachable or negative | threshold at 90% of the run's own settled current; 0 if already there; a settled bias under 25% of design prints nothing | startup bench, both ramps, at every corner | bench runs; row missed at tt (steady CM error of the SC CMFB), listed in signoff/pending |
| DR7 | SC CMFB starts from unknown charge | CMRST (RST_N low) sets the CMFB capacitors to their nominal charge; the converter benches use the first conversion after reset | startup covers the CMFB capacitors from 0 V and from VDD; settle uses the first conversion after reset | reset charge set and no VCM current in reset; startup row missed (see DR6) |
| DR8 | CI time over the 30-minute aim | no warm-up conversions; power sums the co-simulated converter and the synthesised logic alone | CI time of one whole run, recorded in the README | recorded |
| DR9 | tracking distortion invisible to SNDR | input switches sized for on-resistance spread (gs_core) | model bench's tracking network block simulation; datasheet HD3 | not yet: the model is listed in signoff/pending |
| DR10 | step-1 settling margin was overstated | step-1 budget with 2.5 ns of decision path, slewing at the lowest current and two-pole settling at 1.7 pF | settle at +0.49 V and -0.49 V, every corner | met at every corner (worst 0.504 mV at ss_cold) in the fresh-clone CI run |
| DR11 | output swing equals the residue range | linear swing 0.3-0.9 V per side, gain held over it | amp_ac prints open-loop gain_db at 0 and +-0.5 V differential output, all judged | shown |
