* gs_sw: CMOS transmission gate, sized per use by parameters.
* A B: the switched terminals; EN/ENB: gate drive (EN high = on), VDDD-level.
* Bulks to the rails so the junctions never forward-bias.
.subckt gs_sw A B EN ENB VDD VSS wn=2u wp=4u l=0.13u
* Fingers of at most 10 um: the kit's MOS model is fitted for 0.15 to 10 um a finger, and a wider
* single finger is off by orders of magnitude at the slow corners.
XMN A EN B VSS sg13_lv_nmos w={wn} l={l} ng={max(1, ceil(wn/10u - 1e-6))}
* PMOS half: twice the NMOS width to balance its lower mobility near the top end.
XMP A ENB B VDD sg13_lv_pmos w={wp} l={l} ng={max(1, ceil(wp/10u - 1e-6))}
.ends gs_sw
