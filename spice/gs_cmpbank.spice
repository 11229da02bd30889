* gs_cmpbank: the converter's comparators with their threshold ladder.
* CMPH: CIP-CIN above +VREF/4; in the final decision, above zero.
* CMPL: CIP-CIN above -VREF/4.
* The upper and lower comparators take their thresholds as floating batteries in series with their signal
* gates: a capacitor from each comparator input to its signal gate, whose gate plate is set to a ladder
* tap while CH is high and CIP = CIN (the amplifier outputs shorted in reset). At a decision the gate pair
* then carries (CIP - CIN) -+ VREF/4 around the signal's own common mode, while both threshold gates sit
* on the mid tap: with no threshold difference the trip no longer scales with the ratio of the two pairs'
* overdrives, so an output common mode off VCM no longer moves it (design review CB1; a threshold pair at
* 0.6 V against a signal pair 30 mV lower moved both trips by about 20 mV).
* The final decision (D10) has its own comparator with both threshold gates on the mid tap and its signal
* gates on CIP and CIN directly, so its threshold is zero. It is clocked by LATCHZ for D10 only, so its
* kickback never reaches the other decisions, and FSEL hands its output to CMPH while the logic reads D10.
* CMPHB is the upper comparator's own complement, for the step-2 DAC decode (no DAC acts on D10).
.subckt gs_cmpbank VDDA VSS REFP REFN CIP CIN LATCH LATCHZ FSEL CH CHB CMPH CMPHB CMPL CMPLB
* threshold ladder REFP-REFN, eight equal rhigh segments of 62.5 mV: taps 0.6625 V (th3), 0.6 V (th4) and
* 0.5375 V (th5). About 50 kohm a segment (35 squares of 1 um rhigh), 1.25 uA in all: the ladder's
* current through the 50 ohm reference sources lowers VREF by 0.025% only (5 kohm rppd segments,
* 12.5 uA, took 0.25% off VREF and showed as a 0.3% gain error of the converter).
XL1 REFP th1 VSS rhigh w=1u l=35u b=0
XL2 th1 th2 VSS rhigh w=1u l=35u b=0
XL3 th2 th3 VSS rhigh w=1u l=35u b=0
XL4 th3 th4 VSS rhigh w=1u l=35u b=0
XL5 th4 th5 VSS rhigh w=1u l=35u b=0
XL6 th5 th6 VSS rhigh w=1u l=35u b=0
XL7 th6 th7 VSS rhigh w=1u l=35u b=0
XL8 th7 REFN VSS rhigh w=1u l=35u b=0
* tap decoupling, 0.25 pF each: th3 and th5 give the batteries their charge, and between frames they
* move by the small change since the last window only; th4 takes the threshold gates' kickback, common
* to both gates of a pair. Small, so the taps (about 94 kohm Thevenin, 2 pF of batteries on th3 and th5
* while CH is high) settle within a reset after power-up: about 0.2 us (1 pF took 0.3 us, and with th4
* at 0.1 V 34 ns into the supply ramp the converter deck stopped on a singular matrix).
XCT3 th3 VSS cap_cmim w=12.5u l=12.5u
XCT4 th4 VSS cap_cmim w=12.5u l=12.5u
XCT5 th5 VSS cap_cmim w=12.5u l=12.5u
* batteries, 1 pF: the gate plate's share of a signal move is Cb / (Cb + gate), about 0.94 with the
* comparator's 27 fF evaluating gate and the plates' wiring, so the trips sit about 8 mV outside
* +-VREF/4 (0.3 pF gave about 10 mV and a larger kickback on the floating gate). The MIM's lower plate
* is on the driven comparator input, its upper plate on the floating gate node.
XBHP ghp CIP cap_cmim w=25u l=25u
XBHN ghn CIN cap_cmim w=25u l=25u
XBLP glp CIP cap_cmim w=25u l=25u
XBLN gln CIN cap_cmim w=25u l=25u
* battery charge switches, 1u/2u: with CIP = CIN in each frame's window the gate plates only need the
* small change since the last window (they average the windows of about ten frames), and the full
* charge is made in reset. Small devices keep their
* charge injection near 0.1 mV on 1 pF and their off leakage over a frame below that.
XSHP ghp th5 CH CHB VDDA VSS gs_sw wn=1u wp=2u
XSHN ghn th3 CH CHB VDDA VSS gs_sw wn=1u wp=2u
XSLP glp th3 CH CHB VDDA VSS gs_sw wn=1u wp=2u
XSLN gln th5 CH CHB VDDA VSS gs_sw wn=1u wp=2u
* wire load estimate on each floating gate node, until drawn
XWHP ghp VSS cparasitic c=10f
XWHN ghn VSS cparasitic c=10f
XWLP glp VSS cparasitic c=10f
XWLN gln VSS cparasitic c=10f
* comparator inputs shorted together while CH is high (the batteries' far plates equal): 20u/40u takes
* what is left of the last residue when COUT opens (up to a few hundred mV) below 1 mV within the window
* at ss_cold (0.4 pF a side, about 3 kohm)
XSCI CIP CIN CH CHB VDDA VSS gs_sw wn=20u wp=40u
* upper: ghp - ghn = (CIP - CIN) - VREF/4, compared with zero (both threshold gates on th4)
XCMPH VDDA VSS ghp ghn th4 th4 LATCH cmph_l CMPHB gs_cmp
* lower: glp - gln = (CIP - CIN) + VREF/4, compared with zero
XCMPL VDDA VSS glp gln th4 th4 LATCH CMPL CMPLB gs_cmp
* final-decision comparator: both threshold gates on th4 (0.6 V, the signal's common mode); its own
* offset reaches the converter's input divided by 512
XCMPZ VDDA VSS CIP CIN th4 th4 LATCHZ cmpz cmpzb gs_cmp
XMUX CMPH cmph_l cmpz FSEL VDDA VSS sg13g2_mux2_1
.ends gs_cmpbank
