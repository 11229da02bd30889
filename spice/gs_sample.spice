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
* 4u/8u: the inputs stay driven through the whole comparator clock pulse, and the kickback on them
* (about 27 fF of input each, two comparators) decays within ~0.1 ns
XCVP VINP CIP CVIN CVINB VDDA VSS gs_sw wn=4u wp=8u
XCVN VINN CIN CVIN CVINB VDDA VSS gs_sw wn=4u wp=8u
* 0.5 pF on each comparator input: the StrongARM's kickback on a bare input node (about 40 fF) moved the
* lower comparator's threshold from -125 mV to about -270 mV; with 0.5 pF it trips within ~10 mV of it
XCIP CIP VSS cap_cmim w=18u l=18u
XCIN CIN VSS cap_cmim w=18u l=18u
* wire load estimate, until drawn
XWCP CIP VSS cparasitic c=10f
XWCN CIN VSS cparasitic c=10f
.ends gs_sample
