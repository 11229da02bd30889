* gs_cmpbank: the converter's three comparators and their threshold ladder
.subckt gs_cmpbank VDDA VSS REFP REFN CIP CIN LATCH LATCHZ FSEL CH CHB CMPH CMPHB CMPL CMPLB
* ladder, 62.5 mV a segment
* About 50 kohm a segment keeps the ladder's load on the 50 ohm reference sources to 0.025% of VREF;
* 5 kohm segments showed as a 0.3% gain error.
XL1 REFP th1 VSS rhigh w=1u l=35u b=0
XL2 th1 th2 VSS rhigh w=1u l=35u b=0
XL3 th2 th3 VSS rhigh w=1u l=35u b=0
XL4 th3 th4 VSS rhigh w=1u l=35u b=0
XL5 th4 th5 VSS rhigh w=1u l=35u b=0
XL6 th5 th6 VSS rhigh w=1u l=35u b=0
XL7 th6 th7 VSS rhigh w=1u l=35u b=0
XL8 th7 REFN VSS rhigh w=1u l=35u b=0

* tap decoupling
* Only 0.25 pF, so the taps (about 94 kohm, with 2 pF of batteries on th3 and th5 while CH is high)
* settle within a reset after power-up; 1 pF held th4 near 0.1 V well into the supply ramp.
XCT3 th3 VSS cap_cmim w=12.5u l=12.5u
XCT4 th4 VSS cap_cmim w=12.5u l=12.5u
XCT5 th5 VSS cap_cmim w=12.5u l=12.5u

* threshold batteries
* The upper and lower comparators see (CIP - CIN) -+ VREF/4 on their signal gates and zero on their
* threshold gates (both on th4), so the trip no longer scales with the signal's common mode. We set the
* gate plates to the taps while CH is high and CIP = CIN. 1 pF keeps the gate's share of a signal move
* near 0.94, which leaves the trips about 8 to 10 mV outside +-VREF/4.
XBHP ghp CIP cap_cmim w=25u l=25u
XBHN ghn CIN cap_cmim w=25u l=25u
XBLP glp CIP cap_cmim w=25u l=25u
XBLN gln CIN cap_cmim w=25u l=25u

* battery charge switches
* Small on purpose: once running they only move the change since the last window, and the full charge
* is made in reset. Their injection stays near 0.1 mV on 1 pF.
XSHP ghp th5 CH CHB VDDA VSS gs_sw wn=1u wp=2u
XSHN ghn th3 CH CHB VDDA VSS gs_sw wn=1u wp=2u
XSLP glp th3 CH CHB VDDA VSS gs_sw wn=1u wp=2u
XSLN gln th5 CH CHB VDDA VSS gs_sw wn=1u wp=2u

* wire estimate on the floating gates
XWHP ghp VSS cparasitic c=10f
XWHN ghn VSS cparasitic c=10f
XWLP glp VSS cparasitic c=10f
XWLN gln VSS cparasitic c=10f

* input short while CH is high
* 20u/40u like the input switches; at tt CIP - CIN is 0.01 mV when CH falls.
XSCI CIP CIN CH CHB VDDA VSS gs_sw wn=20u wp=40u

* upper comparator
XCMPH VDDA VSS ghp ghn th4 th4 LATCH cmph_l CMPHB gs_cmp

* lower comparator
XCMPL VDDA VSS glp gln th4 th4 LATCH CMPL CMPLB gs_cmp

* final decision (D10)
* Threshold at zero on th4 and no battery; clocked for D10 only, so its kickback stays out of the
* other decisions. FSEL hands its output to CMPH while the logic reads D10.
XCMPZ VDDA VSS CIP CIN th4 th4 LATCHZ cmpz cmpzb gs_cmp
XMUX CMPH cmph_l cmpz FSEL VDDA VSS sg13g2_mux2_1
.ends gs_cmpbank
