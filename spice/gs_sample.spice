* gs_sample: set A's input sampling network, shared by gs_core and the model's tracking deck
.subckt gs_sample VINP VINN TAP TAN BSAP BFAP BSAN BFAN VCMI CIP CIN SIN SINB TCM TCMB CVIN CVINB VDDA
+ VSS

* input gates
* 120u/240u (12 and 24 fingers of 10u), wells on the rails: over 0.35 to 0.85 V a side the tracking delay
* behind the 500 ohm source spreads by 0.34 ns at ss_cold (0.13 ns at tt) against the 0.4 ns budget.
* 100u/200u gave 0.39 ns and 40u/80u 0.86 ns. Wider gates buy little more, since their junction
* capacitance on VIN behind the source adds its own level-dependent delay.
XSIAS VINP BSAP SIN SINB VDDA VSS gs_sw wn=120u wp=240u
XSIAF VINP BFAP SIN SINB VDDA VSS gs_sw wn=120u wp=240u
XSIBS VINN BSAN SIN SINB VDDA VSS gs_sw wn=120u wp=240u
XSIBF VINN BFAN SIN SINB VDDA VSS gs_sw wn=120u wp=240u

* top plates to VCMI, plus a direct short of the two plates for the differential charge
XTAP TAP VCMI TCM TCMB VDDA VSS gs_sw wn=8u wp=16u
XTAN TAN VCMI TCM TCMB VDDA VSS gs_sw wn=8u wp=16u
XTAS TAP TAN TCM TCMB VDDA VSS gs_sw wn=4u wp=8u

* comparator inputs on VIN
* 20u/40u, as the switches from the amplifier output: D1 is taken on VIN about 1 ns late at ss_cold
XCVP VINP CIP CVIN CVINB VDDA VSS gs_sw wn=20u wp=40u
XCVN VINN CIN CVIN CVINB VDDA VSS gs_sw wn=20u wp=40u
* 0.3 pF on each comparator input holds the kickback of the two comparators that fire every step: the
* upper trip moved +7 mV at tt (0.5 pF: +6 mV, 0.15 pF: +12 mV, single-corner trip search)
XCIP CIP VSS cap_cmim w=14u l=14u
XCIN CIN VSS cap_cmim w=14u l=14u
* wire load estimate, until drawn
XWCP CIP VSS cparasitic c=10f
XWCN CIN VSS cparasitic c=10f
.ends gs_sample
