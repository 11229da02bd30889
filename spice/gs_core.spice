* gs_core: the MDAC loop of Guistep: one amplifier, two capacitor sets, comparators, DAC decode,
* phase generator and bias, wired as the conversion frame of the architecture (Conversion frame).
* Included by the benches; its leaf blocks come from the configuration's library.
*
* Conventions: the residue is V = V(OUTP) - V(OUTN); V(k+1) = 2 V(k) - Dk VREF. Set A samples VIN; odd
* steps amplify on set A while set B samples the residue, even steps the reverse. Set B samples step 1's
* output crossed and step 2's DAC select is negated, so the output is +V(k+1) after step 1 and -V(k+1)
* after every later step (the amplifier's offset no longer doubles along the steps). The comparators and
* the DAC decode see the physical level: +1 when the upper comparator (CMPH) fires, -1 when the lower
* (CMPL) does not, else 0; gs_logic negates D3 to D10.
.subckt gs_core VDDA VDDD VSS VINP VINN REFP REFN VCM CLKS CLKF RST_N
+ ENF ENS NAMPA NAMPB NSIN NARST NFIN CMPH CMPL

* ---------------- bias and amplifier
XBIAS VDDA VSS ib gs_bias
XOTA VDDA VSS inp inn outp outn VCM vcmi ib cmck cmckb cmrst cmrstb rstg rstgb gs_ota

* ---------------- capacitor sets (Cs = Cf = 0.5 pF per side)
XCA tap tan bsap bfap bsan bfan VSS gs_caps
XCB tbp tbn bsbp bfbp bsbn bfbn VSS gs_caps

* ---------------- set A switches
* sampling network: input gates, top plates to VCMI, comparator inputs on VIN
XSA VINP VINN tap tan bsap bfap bsan bfan vcmi cip cin sina sinab tcma tcmab cvin cvinb VDDA VSS gs_sample
* top plates to the amplifier inputs while amplifying: inside the loop, so a low 8u/16u on-resistance
XIAP tap inp ampa ampab VDDA VSS gs_sw wn=8u wp=16u
XIAN tan inn ampa ampab VDDA VSS gs_sw wn=8u wp=16u
* feedback capacitor to the output (amplifying, and sampling the residue). 16u/32u: inside the loop, and
* near a 0.6 V output at ss_cold an 8u/16u gate put a pole near 60 MHz in the feedback path, which took the
* loop's phase margin from 68 to 51 deg there
XFAP bfap outp fo fob VDDA VSS gs_sw wn=16u wp=32u
XFAN bfan outn fo fob VDDA VSS gs_sw wn=16u wp=32u
* Cs to the output while set A samples the residue (set B amplifies), always straight
XOAP bsap outp ampb ampbb VDDA VSS gs_sw wn=8u wp=16u
XOAN bsan outn ampb ampbb VDDA VSS gs_sw wn=8u wp=16u
* DAC: Cs bottom plates to REFP / VCM / REFN by the decision (4u/8u: 0.5 pF within ~0.3 ns)
XDSA VDDD VSS cmph cmpl ampa spa spab sza szab sna snab gs_dacsel
XRAP1 bsap REFP spa spab VDDA VSS gs_sw wn=4u wp=8u
XRAN1 bsan REFN spa spab VDDA VSS gs_sw wn=4u wp=8u
XRAP0 bsap VCM sza szab VDDA VSS gs_sw wn=4u wp=8u
XRAN0 bsan VCM sza szab VDDA VSS gs_sw wn=4u wp=8u
XRAP2 bsap REFN sna snab VDDA VSS gs_sw wn=4u wp=8u
XRAN2 bsan REFP sna snab VDDA VSS gs_sw wn=4u wp=8u

* ---------------- set B switches (no input sampling)
XTBP tbp vcmi tcmb tcmbb VDDA VSS gs_sw wn=8u wp=16u
XTBN tbn vcmi tcmb tcmbb VDDA VSS gs_sw wn=8u wp=16u
XTBS tbp tbn tcmb tcmbb VDDA VSS gs_sw wn=4u wp=8u
XIBP tbp inp ampb ampbb VDDA VSS gs_sw wn=8u wp=16u
XIBN tbn inn ampb ampbb VDDA VSS gs_sw wn=8u wp=16u
* feedback capacitor to the output, 16u/32u as set A's
XFBP bfbp outp fb fbb VDDA VSS gs_sw wn=16u wp=32u
XFBN bfbn outn fb fbb VDDA VSS gs_sw wn=16u wp=32u
XOBP bsbp outp obs obsb VDDA VSS gs_sw wn=8u wp=16u
XOBN bsbn outn obs obsb VDDA VSS gs_sw wn=8u wp=16u
* step 1 only: both capacitors of set B take the output crossed, the same size as the straight switches
XXSP bsbp outn obx obxb VDDA VSS gs_sw wn=8u wp=16u
XXSN bsbn outp obx obxb VDDA VSS gs_sw wn=8u wp=16u
XXFP bfbp outn obx obxb VDDA VSS gs_sw wn=8u wp=16u
XXFN bfbn outp obx obxb VDDA VSS gs_sw wn=8u wp=16u
* cleared while set A samples VIN: bottom plates shorted P to N, top plates on VCMI (TCMB), so set B
* joins step 1 with no charge left from the previous conversion. 4u/8u settles 0.5 pF well within the
* 62 ns of the sampling phase even in the mid-rail dead zone at ss_cold.
XCLS bsbp bsbn clb clbb VDDA VSS gs_sw wn=4u wp=8u
XCLF bfbp bfbn clb clbb VDDA VSS gs_sw wn=4u wp=8u
* DAC B decisions, negated in step 2 (DNEG): upper above = lower below and the reverse. Exact because
* the lower comparator is above whenever the upper one is (thresholds 250 mV apart).
XNBH hb cmph cmplb dneg VDDD VSS sg13g2_mux2_1
XNBL lb cmpl cmphb dneg VDDD VSS sg13g2_mux2_1
XDSB VDDD VSS hb lb ampb spb spbb szb szbb snb snbb gs_dacsel
* amplifier inputs shorted together and to VCMI in every blank, while neither set is on them, so every
* step, step 1 included, starts with the same charge on the input pair's gate capacitance (about 0.7 Cf)
* and its share of the offset cancels with the rest. 16u/32u clears it well within the 0.4 ns of SZR.
XZS inp inn szr szrb VDDA VSS gs_sw wn=16u wp=32u
XZP inp vcmi szr szrb VDDA VSS gs_sw wn=4u wp=8u
XZN inn vcmi szr szrb VDDA VSS gs_sw wn=4u wp=8u
XRBP1 bsbp REFP spb spbb VDDA VSS gs_sw wn=4u wp=8u
XRBN1 bsbn REFN spb spbb VDDA VSS gs_sw wn=4u wp=8u
XRBP0 bsbp VCM szb szbb VDDA VSS gs_sw wn=4u wp=8u
XRBN0 bsbn VCM szb szbb VDDA VSS gs_sw wn=4u wp=8u
XRBP2 bsbp REFN snb snbb VDDA VSS gs_sw wn=4u wp=8u
XRBN2 bsbn REFP snb snbb VDDA VSS gs_sw wn=4u wp=8u

* ---------------- amplifier reset (sampling and final cycles): outputs shorted together (the CMFB holds
* their common mode; tying them to VCM would fight the CMFB through VCM's 1 kohm), inputs to VCMI; the
* amplifier also shorts its stage-1 outputs. 8u/16u output short: at 0.6 V and ss_cold a 4u/8u gate left
* the last residue decaying with about 18 ns, 4 mV still at the sampling edge.
XRO3 outp outn rstg rstgb VDDA VSS gs_sw wn=8u wp=16u
XRI1 inp vcmi rstg rstgb VDDA VSS gs_sw wn=4u wp=8u
XRI2 inn vcmi rstg rstgb VDDA VSS gs_sw wn=4u wp=8u

* ---------------- comparators: inputs on VIN while sampling (gs_sample), on the residue during the steps
* 20u/40u: about 2 to 4 kohm at 0.6 V and ss_cold against 0.37 pF on cip/cin, so the comparator inputs
* follow the residue with about 1 ns (4u/8u and 0.5 pF lagged it by about 13 ns there)
XCOP outp cip cout coutb VDDA VSS gs_sw wn=20u wp=40u
XCON outn cin cout coutb VDDA VSS gs_sw wn=20u wp=40u
* comparators with their threshold ladder; FSEL gives CMPH the final-decision comparator for D10
XCMP VDDA VSS REFP REFN cip cin latch latchz fsel CMPH cmphb CMPL cmplb gs_cmpbank

* ---------------- phase generator
XPH VDDD VSS CLKS CLKF RST_N ENF ENS NAMPA NAMPB NSIN NARST NFIN
+ obs obsb obx obxb fb fbb clb clbb dneg szr szrb
+ tcma tcmab tcmb tcmbb ampa ampab ampb ampbb sina sinab fo fob rstg rstgb cvin cvinb cout coutb
+ fsel latch latchz cmck cmckb cmrst cmrstb gs_phase

* ---------------- estimated wire loads (kit cparasitic) on the long nets, until drawn
XWOP outp VSS cparasitic c=25f
XWON outn VSS cparasitic c=25f
XWIP inp VSS cparasitic c=8f
XWIN inn VSS cparasitic c=8f
XWVC vcmi VSS cparasitic c=20f
XWL1 latch VSS cparasitic c=15f
XWS1 sina VSS cparasitic c=20f
XWS2 sinab VSS cparasitic c=20f
XWS3 tcma VSS cparasitic c=10f
XWS4 tcmab VSS cparasitic c=10f
XWS5 ampa VSS cparasitic c=20f
XWS6 ampab VSS cparasitic c=20f
XWS7 ampb VSS cparasitic c=20f
XWS8 ampbb VSS cparasitic c=20f
XWS9 fo VSS cparasitic c=20f
XWS10 fob VSS cparasitic c=20f
XWS11 obx VSS cparasitic c=20f
XWS12 obxb VSS cparasitic c=20f
XWS13 fb VSS cparasitic c=10f
XWS14 fbb VSS cparasitic c=10f
XWS15 obs VSS cparasitic c=10f
XWS16 obsb VSS cparasitic c=10f
.ends gs_core
