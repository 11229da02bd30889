* gs_caps: one capacitor set of the MDAC, Cs = Cf = 0.5 pF per side, fully differential.
* TP/TN: top plates (the amplifier's summing nodes, or VCMI while sampling).
* BSP/BFP: bottom plates of Cs and Cf, P side; BSN/BFN: the same, N side.
* Every capacitor is four equal cap_cmim units, so Cs and Cf are built of the same cell and their
* ratio depends on unit matching alone. PLUS is the top plate; MINUS (Metal5, the bottom plate, with
* the larger coupling to substrate) is on the driven side, so its parasitic never loads the summing node.
.subckt gs_caps TP TN BSP BFP BSN BFN VSS
* Unit cell 9.06 um x 9.06 um: 1.5 fF/um^2 area plus 0.04 fF/um edge gives about 124.6 fF;
* four make 0.5 pF (kT/C of 1 pF a side is 64 uV, well under the 0.49 mV LSB).
XSP1 TP BSP cap_cmim w=9.06u l=9.06u
XSP2 TP BSP cap_cmim w=9.06u l=9.06u
XSP3 TP BSP cap_cmim w=9.06u l=9.06u
XSP4 TP BSP cap_cmim w=9.06u l=9.06u
XFP1 TP BFP cap_cmim w=9.06u l=9.06u
XFP2 TP BFP cap_cmim w=9.06u l=9.06u
XFP3 TP BFP cap_cmim w=9.06u l=9.06u
XFP4 TP BFP cap_cmim w=9.06u l=9.06u
XSN1 TN BSN cap_cmim w=9.06u l=9.06u
XSN2 TN BSN cap_cmim w=9.06u l=9.06u
XSN3 TN BSN cap_cmim w=9.06u l=9.06u
XSN4 TN BSN cap_cmim w=9.06u l=9.06u
XFN1 TN BFN cap_cmim w=9.06u l=9.06u
XFN2 TN BFN cap_cmim w=9.06u l=9.06u
XFN3 TN BFN cap_cmim w=9.06u l=9.06u
XFN4 TN BFN cap_cmim w=9.06u l=9.06u
* The kit's cap_cmim model has no plate-to-substrate capacitance. Estimated until drawn: the Metal5
* bottom plate of four units with its ring, about 6% of the capacitor (30 fF), and 4 fF of Metal3/TopMetal
* wiring on each top plate.
XPBSP BSP VSS cparasitic c=30f
XPBFP BFP VSS cparasitic c=30f
XPBSN BSN VSS cparasitic c=30f
XPBFN BFN VSS cparasitic c=30f
XPTP TP VSS cparasitic c=4f
XPTN TN VSS cparasitic c=4f
.ends gs_caps
