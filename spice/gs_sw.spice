* gs_sw: CMOS transmission gate, sized per use by parameters.
* A B: the switched terminals; EN/ENB: gate drive (EN high = on), VDDD-level.
* Bulks to the rails so the junctions never forward-bias.
.subckt gs_sw A B EN ENB VDD VSS wn=2u wp=4u l=0.13u
* NMOS half: conducts best near the low end of the signal range.
XMN A EN B VSS sg13_lv_nmos w={wn} l={l} ng=1
* PMOS half: twice the NMOS width to balance its lower mobility near the top end.
XMP A ENB B VDD sg13_lv_pmos w={wp} l={l} ng=1
.ends gs_sw
