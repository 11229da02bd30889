* gs_dacsel: comparator decisions to DAC switch selects, for one capacitor set.
* H = upper comparator Q (1 when V > +VREF/4), L = lower comparator Q
* (1 when V > -VREF/4), AMP = this set's amplification phase (high = amplify).
*   SP = AMP & H        (P bottom plate to REFP, N to REFN: subtract VREF)
*   SZ = AMP & !H & L   (both to VCM)
*   SN = AMP & !H & !L  (P to REFN, N to REFP: add VREF); H = 1 wins over L = 0
* SPB/SZB/SNB are the complements, for the PMOS of the transmission gates.
* Interlock: each select is enabled only while the other two complements are
* high (both halves of their gates off), so a decision that changes while AMP
* is high (a late comparator) turns the old select off before the new one on.
* VDD = VDDD. Kit standard cells.
.subckt gs_dacsel VDD VSS H L AMP SP SPB SZ SZB SN SNB
* Decode: exactly one of H, DZ, DN is high for any H, L.
XDZ DZ H L VDD VSS sg13g2_nor2b_1
XDN DN H L VDD VSS sg13g2_nor2_1
* Gate with AMP and interlock with the other selects' complements.
XGP PN AMP H SZB SNB VDD VSS sg13g2_nand4_1
XGZ ZN AMP DZ SPB SNB VDD VSS sg13g2_nand4_1
XGN NN AMP DN SPB SZB VDD VSS sg13g2_nand4_1
* Drivers: each output drives two transmission gates (NMOS 2 x 4u, PMOS
* 2 x 8u gate, about 15 fF and 30 fF) plus about 20 fF of wire; inv_4 gives
* edges well under 100 ps into that. The complement goes through one more
* stage, so it rises after the true output falls (the gate is fully off
* before the interlock releases another select).
XDP SP PN VDD VSS sg13g2_inv_4
XEP PM PN VDD VSS sg13g2_inv_1
XFP SPB PM VDD VSS sg13g2_inv_4
XDZZ SZ ZN VDD VSS sg13g2_inv_4
XEZ ZM ZN VDD VSS sg13g2_inv_1
XFZ SZB ZM VDD VSS sg13g2_inv_4
XDNN SN NN VDD VSS sg13g2_inv_4
XEN NM NN VDD VSS sg13g2_inv_1
XFN SNB NM VDD VSS sg13g2_inv_4
.ends gs_dacsel
