* gs_phase: step-boundary timing, phase state and switch drivers of the MDAC.
*
* A step boundary is the rising edge of BCLK = (CLKF & ENF) | (CLKS & ENS). gs_logic enables only the
* CLKF edges that start a step, and the CLKS edge alone at c0, so the sampling instant comes straight from
* the 2 MHz clock with no retiming. Every edge of a boundary follows from the one before it through
* transistor delays (kit standard cells), in this order:
*   t0        sampling set's top-plate switches open (TCMA/TCMB, gated by P1)
*   t0+~0.3n  comparators latch (LATCH)
*   t0+~0.5n  every bottom-plate, feedback, input, DAC and reset switch opens (P2 rises)
*   t0+~0.6n  the state flops take the next-state levels from gs_logic (CK)
*   t0+~1.2n  P1 and P2 end: the next step's switches close (gap ~0.6 ns at tt)
* State flops are reset by RST_N into the sampling state (set A tracks VIN, amplifier reset).
* Steps 1 and 2 are found here, not in gs_logic: step 1 is the step that follows the sampling state,
* step 2 the one after it (two flops shifting SIN along the boundaries).
* Outputs come in pairs NAME (on = high, NMOS gate) and NAMEB (PMOS gate).
*   TCMA  set A top plates to VCMI (sampling VIN or the residue)
*   TCMB  set B top plates to VCMI (sampling the residue, and cleared while set A samples VIN)
*   AMPA  set A amplifies: top plates to the amplifier input, DAC A
*   AMPB  set B amplifies: top plates to the amplifier input, Cs of set A to the output, DAC B
*   SINA  set A bottom plates to VIN
*   FO    feedback capacitors of set A to the output (both while amplifying and while sampling)
*   OBS   Cs of set B to the output, straight (steps 3, 5, 7, 9)
*   OBX   Cs and Cf of set B to the output, crossed (step 1 only): the residue's one polarity reversal
*   FB    feedback capacitors of set B to the output, straight (every amplifying step but step 1)
*   CLB   bottom plates of set B shorted P to N while set A samples VIN (with TCMB: zero charge)
*   DNEG  DAC select of set B negated (step 2); a level, gated in gs_core's decode by AMPB
*   SZR   amplifier inputs cleared to VCMI inside every blank (d2 to dwa, so it is off before either set
*         reconnects at dw)
*   RSTG  amplifier reset (outputs shorted together, inputs to VCMI)
*   CVIN  comparator inputs to VIN; COUT: comparator inputs to the amplifier output
*   FSEL  CMPH from the final-decision comparator: the step after step 9 (FIN one boundary back), so it
*         holds through the logic's read of D10
* The comparator input muxes are never blanked: they change only at the end of the
* comparator clock pulse (dl), so the comparators evaluate with driven inputs (with floating
* inputs, kickback of up to 150 mV flipped decisions), and the next comparison sees settled nodes.
*   LATCH comparator clock; LATCHZ: the final-decision comparator's clock, in the final decision only
*   CMCK  CMFB refresh: P2 at every step boundary, and CLKF high while the amplifier is in reset (RST_N
*         low included), so the common mode is regulated before the first step
*   CMRST CMFB precharge to the nominal charge for 60 to 125 ns from the start of a reset (RST_N
*         falling, or a fast supply ramp with RST_N low; 90 to 160 ns after a 50 ns ramp starts)
.subckt gs_phase VDD VSS CLKS CLKF RST_N ENF ENS NAMPA NAMPB NSIN NARST NFIN
+ OBS OBSB OBX OBXB FB FBB CLB CLBB DNEG SZR SZRB
+ TCMA TCMAB TCMB TCMBB AMPA AMPAB AMPB AMPBB SINA SINAB FO FOB RSTG RSTGB CVIN CVINB COUT COUTB
+ FSEL LATCH LATCHZ CMCK CMCKB CMRST CMRSTB

* ---- boundary edge: a single AOI gate so the CLKS edge passes with one stage to BCLKB
XBG bclkb CLKS ENS CLKF ENF VDD VSS sg13g2_a22oi_1
XBI bclk bclkb VDD VSS sg13g2_inv_2

* ---- delay line from the boundary edge (kit delay cells; all taps scale together over corners)
* d1: comparator latch start, two buffer stages after the top-plate path has turned off (~0.2 ns tt)
XD1 d1 bclk VDD VSS sg13g2_dlygate4sd2_1
* d2: bottom plates open ~0.2 ns after the latch edge (~0.38 ns tt)
XD2 d2 d1 VDD VSS sg13g2_dlygate4sd2_1
* ck: state flop clock, after every switch has been told to open
XDC ck d2 VDD VSS sg13g2_buf_2
* dw: end of the blank, ~0.6 ns after d2 at tt so the gap between opening and closing switches stays
* above 0.3 ns at ff_cold; the flops' outputs (ck + ~0.25 ns) are settled well before it
XDW1 dwa d2 VDD VSS sg13g2_dlygate4sd3_1
XDW2 dwb dwa VDD VSS sg13g2_dlygate4sd2_1
XDW dw dwb VDD VSS sg13g2_buf_1
* dl: end of the comparator clock pulse, ~1.9 ns wide at tt, so a slow decision at ss_cold still
* regenerates fully before the latch resets (the SR latch holds it afterwards)
XDL1 dla dw VDD VSS sg13g2_dlygate4sd3_1
XDL2 dlb dla VDD VSS sg13g2_dlygate4sd3_1
XDL3 dl dlb VDD VSS sg13g2_dlygate4sd3_1

* ---- pulses
* P1 = BCLK & !dw: top-plate blank, from t0
XP1 p1 bclkb dw VDD VSS sg13g2_nor2_2
* P2 = d2 & !dw: blank of every other switch
XD2I d2b d2 VDD VSS sg13g2_inv_1
XP2 p2i d2b dw VDD VSS sg13g2_nor2_2
* LATCH = d1 & !dl, buffered for two comparators and their wiring
XD1I d1b d1 VDD VSS sg13g2_inv_1
XLA lat d1b dl VDD VSS sg13g2_nor2_1
XLAB LATCH lat VDD VSS sg13g2_buf_4
* LATCHZ from lat rather than LATCH: lat falls well before FIN_d rises at the end of step 9's pulse
XLAZ LATCHZ lat find VDD VSS sg13g2_and2_1

* ---- state flops (reset state: SIN = ARST = 1, the rest 0)
XQA qa qan ck NAMPA RST_N VDD VSS sg13g2_dfrbp_1
XQB qb qbn ck NAMPB RST_N VDD VSS sg13g2_dfrbp_1
XQF qf qfn ck NFIN RST_N VDD VSS sg13g2_dfrbp_1
XNSI nsinb NSIN VDD VSS sg13g2_inv_1
XQS sinb sin ck nsinb RST_N VDD VSS sg13g2_dfrbp_1
XNRI narstb NARST VDD VSS sg13g2_inv_1
XQR arstb arst ck narstb RST_N VDD VSS sg13g2_dfrbp_1
* comparator-side copies of SIN and FIN, taken at the end of the comparator clock pulse (reset: SIN = 1)
XQSD sindb sind dl sinb RST_N VDD VSS sg13g2_dfrbp_1
XQFD find findb dl qf RST_N VDD VSS sg13g2_dfrbp_1
* final decision: FIN one boundary back
XQFS fsel fselb ck qf RST_N VDD VSS sg13g2_dfrbp_1
* step 1 (x1) and step 2 (x2): SIN one and two boundaries back (reset 0)
XQX1 x1 x1b ck sin RST_N VDD VSS sg13g2_dfrbp_1
XQX2 x2 x2b ck x1 RST_N VDD VSS sg13g2_dfrbp_1

* ---- gated controls (x = state & !blank), then complementary drivers
* top plates of the sampling set: opened by P1 straight from the boundary edge
XO1 o1 sin qb VDD VSS sg13g2_nor2_1
XGTA gta o1 p1 VDD VSS sg13g2_nor2_2
XO3 o3 qa sin VDD VSS sg13g2_nor2_1
XGTB gtb o3 p1 VDD VSS sg13g2_nor2_2
* the rest: opened by P2
XGAA gaa qan p2i VDD VSS sg13g2_nor2_2
XGAB gab qbn p2i VDD VSS sg13g2_nor2_2
* input gates: gsi = SIN & !P2 taken from d2 itself rather than through P2, two stages earlier, so the
* heavy drivers below still open the bottom plates at least 0.3 ns before the next switches close at ff_cold
XDWI dwn dw VDD VSS sg13g2_inv_1
XGSI1 gsi d2 dwn sinb VDD VSS sg13g2_a21oi_2
XGSI2 gsi d2 dwn sinb VDD VSS sg13g2_a21oi_2
XO2 o2 qa qb VDD VSS sg13g2_nor2_1
XGFO gfo o2 p2i VDD VSS sg13g2_nor2_2
XGRS grs arstb p2i VDD VSS sg13g2_nor2_1
* set B's output side: crossed in step 1, straight after; cleared in the sampling state
XGOS gos qan x1 p2i VDD VSS sg13g2_nor3_2
XGOX gox qan x1b p2i VDD VSS sg13g2_nor3_2
XO4 o4 qa x1b qb VDD VSS sg13g2_a21oi_1
XGFB gfb o4 p2i VDD VSS sg13g2_nor2_2
XGCL gcl sinb p2i VDD VSS sg13g2_nor2_1
* amplifier inputs cleared in every blank: every step, step 1 included, starts from the same charge on
* the input pair's gate capacitance, so its share of the offset is the same in every step and cancels
XGSZ gsz d2b dwa VDD VSS sg13g2_nor2_1
* comparator muxes: COUT = !SIN & !SIN_d (off as soon as sampling starts, on once the c0 decision is
* taken), CVIN = SIN_d
XGCO gco sin sind VDD VSS sg13g2_nor2_1

* drivers: NAME through two inverters, NAMEB through one, so the pair is skewed by one stage only.
* inv_8 where the load is the input switches or many MDAC switches (tens of um of gate), inv_4 elsewhere;
* the 16u/32u feedback switches get twice the drive of the other MDAC switches.
XTAB1 TCMAB gta VDD VSS sg13g2_inv_4
XTA TCMA TCMAB VDD VSS sg13g2_inv_8
XTBB1 TCMBB gtb VDD VSS sg13g2_inv_4
XTB TCMB TCMBB VDD VSS sg13g2_inv_8
XAAB AMPAB gaa VDD VSS sg13g2_inv_4
XAA AMPA AMPAB VDD VSS sg13g2_inv_8
XABB AMPBB gab VDD VSS sg13g2_inv_4
XAB AMPB AMPBB VDD VSS sg13g2_inv_8
* input gates: 960 um of PMOS and 480 um of NMOS gate, about 3 pF. Each side has its own pair of inv_16
* fed from gsi, so SINA no longer waits for SINAB's slow edge. With one inv_8 and an inv_16 behind it
* the bottom plates opened 0.2 ns later at ff_cold and 0.5 ns later at ss_cold, eating the gap before
* the next step's switches close.
XSIB1 SINAB gsi VDD VSS sg13g2_inv_16
XSIB2 SINAB gsi VDD VSS sg13g2_inv_16
XSIP gsib gsi VDD VSS sg13g2_inv_8
XSI1 SINA gsib VDD VSS sg13g2_inv_16
XSI2 SINA gsib VDD VSS sg13g2_inv_16
XFOB FOB gfo VDD VSS sg13g2_inv_8
XFO FO FOB VDD VSS sg13g2_inv_16
XOSB OBSB gos VDD VSS sg13g2_inv_2
XOS OBS OBSB VDD VSS sg13g2_inv_4
XOXB OBXB gox VDD VSS sg13g2_inv_4
XOX OBX OBXB VDD VSS sg13g2_inv_8
XBFB FBB gfb VDD VSS sg13g2_inv_4
XBF FB FBB VDD VSS sg13g2_inv_8
XCLB CLBB gcl VDD VSS sg13g2_inv_1
XCL CLB CLBB VDD VSS sg13g2_inv_2
XDNG DNEG x2 VDD VSS sg13g2_buf_1
XSZB SZRB gsz VDD VSS sg13g2_inv_2
XSZ SZR SZRB VDD VSS sg13g2_inv_4
XRSB RSTGB grs VDD VSS sg13g2_inv_2
XRS RSTG RSTGB VDD VSS sg13g2_inv_4
XCOB COUTB gco VDD VSS sg13g2_inv_4
XCO COUT COUTB VDD VSS sg13g2_inv_4
XCVB CVINB sind VDD VSS sg13g2_inv_4
XCV CVIN CVINB VDD VSS sg13g2_inv_4
XFS FSEL fselb VDD VSS sg13g2_inv_1

* ---- CMFB refresh: CMCK = P2 | (CLKF & ARST)
* Inside a conversion the CMFB is refreshed at the step boundaries only: a refresh inside a step moves
* charge between the sense capacitors and the outputs, and the residue has to settle again.
XCK1 cka CLKF arst VDD VSS sg13g2_nand2_1
XCK2 ckp p2i VDD VSS sg13g2_inv_1
XCK3 cmk cka ckp VDD VSS sg13g2_nand2_2
XCKB CMCKB cmk VDD VSS sg13g2_inv_4
XCKO CMCK CMCKB VDD VSS sg13g2_inv_4

* ---- CMFB precharge: CMRST = !RST_N & !rtn, rtn following !RST_N through 200 kohm and 0.5 pF
XCR1 rsi RST_N VDD VSS sg13g2_inv_1
XCRR rsi rtn VSS rhigh w=0.5u l=70u b=0
XCRC rtn VSS cap_cmim w=18u l=18u
XCR2 CMRST RST_N rtn VDD VSS sg13g2_nor2_1
XCRB CMRSTB CMRST VDD VSS sg13g2_inv_1
.ends gs_phase
