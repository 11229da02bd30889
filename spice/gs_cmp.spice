* gs_cmp: dynamic latch comparator (StrongARM) with a signal pair and a
* threshold pair, SR latch output.
* Decision: Q = 1 when V(INP)-V(INN) > V(TP)-V(TN); QB is its complement.
* CLK high = evaluate, CLK low = precharge. Q/QB hold the last decision
* through the precharge phase until the next evaluation.
* No static current: the tail is off while CLK is low, and the precharged
* nodes draw nothing while CLK is high once the latch has decided.
*
* Left side (node XA, output OA) collects INP and TN, right side (XB, OB)
* collects INN and TP. The side with the larger gate drive discharges first:
* OA falls first when V(INP)+V(TN) > V(INN)+V(TP), which sets Q.
* When the signal and threshold pairs share one common mode (both 0.6 V in
* the converter), both sides hold the same pair of gate voltages at the
* decision point, so the threshold is V(TP)-V(TN) whatever the device law.
* A common-mode difference scales the threshold by the ratio of overdrives.
.subckt gs_cmp VDD VSS INP INN TP TN CLK Q QB
* Tail switch: wide so the shared source node falls fast and the input
* devices see most of their gate overdrive at the 0.6 V input common mode.
XMT S CLK VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6
* Input devices, four equal separate instances. At the +-125 mV threshold the
* device at the higher gate voltage of each side carries most of the current,
* so the input-referred sigma is close to 2*sqrt(2) x sigma(Vt), not 2x: with
* 3.9 mV.um, W*L = 2.2 um^2 each gives about 7.4 mV from this stage, with the
* signal-pair input near 27 fF a side while evaluating (6 fF in precharge,
* small-signal at tt). L above minimum for matching.
XM1 XA INP S VSS sg13_lv_nmos w=4u l=0.55u ng=2
XM3 XA TN S VSS sg13_lv_nmos w=4u l=0.55u ng=2
XM2 XB INN S VSS sg13_lv_nmos w=4u l=0.55u ng=2
XM4 XB TP S VSS sg13_lv_nmos w=4u l=0.55u ng=2
* Cross-coupled NMOS: regeneration from XA/XB; 2u x 0.3u keeps its offset,
* divided by the input stage's gain before regeneration, near 3 mV.
XM5 OA OB XA VSS sg13_lv_nmos w=2u l=0.3u ng=1
XM6 OB OA XB VSS sg13_lv_nmos w=2u l=0.3u ng=1
* Cross-coupled PMOS: pull the winning side's partner back to VDD.
XM7 OA OB VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XM8 OB OA VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
* Precharge of the outputs and the input pair's drains while CLK is low
* (precharging XA/XB too removes memory of the last decision).
XM9 OA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 OB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM11 XA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM12 XB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* Buffers: equal small loads on OA/OB that do not depend on the held state.
* SA goes high when OA falls (set), RA when OB falls (reset).
XM13 SA OA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM14 SA OA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM15 RA OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM16 RA OB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* NOR SR latch: QI = NOR(RA, QBI), QBI = NOR(SA, QI); holds while SA = RA = 0.
XM17 QI RA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM18 QI QBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM19 QIP RA VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XM20 QI QBI QIP VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XM21 QBI SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM22 QBI QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM23 QBIP SA VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XM24 QBI QI QBIP VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
* Output inverters: drive the decode gates and the wire to the logic
* (about 30 fF) without loading the latch.
XM25 Q QBI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM26 Q QBI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM27 QB QI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM28 QB QI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends gs_cmp
