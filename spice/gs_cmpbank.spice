* gs_cmpbank: the converter's comparators with their threshold ladder.
* CMPH: CIP-CIN above +VREF/4 (th3-th5); in the final decision, above zero.
* CMPL: CIP-CIN above -VREF/4 (th5-th3).
* Every threshold gate sits on a held node; none is switched. The final decision (D10) has its own
* comparator with both threshold gates on the ladder's mid tap, so its threshold is zero whatever that
* tap does. It is clocked by LATCHZ for D10 only, so its kickback never reaches the other decisions, and
* FSEL hands its output to CMPH while the logic reads D10. CMPHB is the upper comparator's own complement,
* for the step-2 DAC decode (no DAC acts on D10).
.subckt gs_cmpbank VDDA VSS REFP REFN CIP CIN LATCH LATCHZ FSEL CMPH CMPHB CMPL CMPLB
* threshold ladder REFP-REFN, eight equal rhigh segments of 62.5 mV: taps 0.6625 V (th3) and 0.5375 V (th5).
* About 50 kohm a segment (35 squares of 1 um rhigh), 1.25 uA in all: the ladder's current through the
* 50 ohm reference sources lowers VREF by 0.025% only (5 kohm rppd segments, 12.5 uA, took 0.25% off VREF
* and showed as a 0.3% gain error of the converter).
XL1 REFP th1 VSS rhigh w=1u l=35u b=0
XL2 th1 th2 VSS rhigh w=1u l=35u b=0
XL3 th2 th3 VSS rhigh w=1u l=35u b=0
XL4 th3 th4 VSS rhigh w=1u l=35u b=0
XL5 th4 th5 VSS rhigh w=1u l=35u b=0
XL6 th5 th6 VSS rhigh w=1u l=35u b=0
XL7 th6 th7 VSS rhigh w=1u l=35u b=0
XL8 th7 REFN VSS rhigh w=1u l=35u b=0
* tap decoupling, 1 pF: two comparators' kickback moves a tap by a few mV, and the taps (about
* 90 kohm Thevenin) recover within a frame
XCT3 th3 VSS cap_cmim w=25u l=25u
XCT5 th5 VSS cap_cmim w=25u l=25u
XCMPH VDDA VSS CIP CIN th3 th5 LATCH cmph_l CMPHB gs_cmp
XCMPL VDDA VSS CIP CIN th5 th3 LATCH CMPL CMPLB gs_cmp
* final-decision comparator: both threshold gates on th4 (0.6 V, the signal's common mode); its own
* offset reaches the converter's input divided by 512
XCMPZ VDDA VSS CIP CIN th4 th4 LATCHZ cmpz cmpzb gs_cmp
XMUX CMPH cmph_l cmpz FSEL VDDA VSS sg13g2_mux2_1
.ends gs_cmpbank
