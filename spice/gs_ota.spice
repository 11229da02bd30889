* gs_ota: two-stage Miller amplifier, fully differential, PMOS-input telescopic first stage,
* NMOS common-source second stage, Miller capacitors with rppd nulling resistors, and two
* switched-capacitor CMFB loops refreshed while P2 is high (step boundaries).
* Ports: VDDA VSS supply; INP INN inputs (summing nodes); OUTP OUTN outputs;
*   V(OUTP)-V(OUTN) = -A*(V(INP)-V(INN)): INP is the inverting input for OUTP.
*   VCM: 0.6 V output common-mode reference (no DC current drawn; switched-capacitor refresh only).
*   VCMI: output, the amplifier's input common mode (top-plate reset level), generated here.
*   IB: bias current input (about 10 uA at typical), sunk by the diode-connected MB0.
*   P2/P2B: CMFB clock and complement (P2 high: refresh). CMRST/CMRSTB: reset of the CMFB charge:
*   while CMRST is high every CMFB capacitor holds its nominal charge, sense plate on its reference
*   (VCM or VO1R) and control plate on the nominal bias; the amplifier outputs are left free (the
*   converter shorts them together), so VCM never carries DC current from this cell.
* CMFB: a direct capacitive sense is non-inverting, so it can only steer the last stage with the right
* sign. CMFB2 senses OUTP/OUTN and steers the stage-2 PMOS sources (VCM2); CMFB1 senses the stage-1
* outputs O1P/O1N and steers the stage-1 NMOS loads (VCM1) towards VO1R, the gate voltage of a
* stage-2 replica at its nominal current. Each loop is a single stage.
.subckt gs_ota VDDA VSS INP INN OUTP OUTN VCM VCMI IB P2 P2B CMRST CMRSTB
* Core (bias, both stages, Miller compensation, CMFB1) and CMFB2 (output common mode). They are two
* subcircuits only so that a bench can break the output common-mode loop at the sense capacitors.
XCORE VDDA VSS INP INN OUTP OUTN VCM VCMI IB P2 P2B CRS CRSB CSS CSSB VCM2 BP VCM1 gs_ota_core
XCMFB VDDA VSS OUTP OUTN VCM2 VCM BP P2 P2B CRS CRSB CSS CSSB gs_ota_cmfb
* CMFB reset controls, break-before-make: CRS closes the reset switches (sense plates to their
* references, control nodes to their nominal bias), CSS closes the sense switches (sense plates to the
* outputs). CRS = CMRST and CMRSTD, CSS = not (CMRST or CMRSTD), CMRSTD being CMRST delayed by about
* 1 ns (20 kohm rppd into 50 fF): on entering reset the sense switches open first, on leaving it the
* reset switches open first, so no sensed output is ever tied to VCM, not even for an edge.
* Kit inverters and gates on VDDA (CMRST is at the logic level, equal to VDDA); CMRSTB is not used.
XDI1 CRN CMRST VDDA VSS sg13g2_inv_1
XDR CRN CRD VSS rppd w=0.5u l=38u b=0
XDC CRD VSS cap_cmim w=5.8u l=5.8u
XDI2 CMRSTD CRD VDDA VSS sg13g2_inv_1
XGR CRSB CMRST CMRSTD VDDA VSS sg13g2_nand2_1
XGRI CRS CRSB VDDA VSS sg13g2_inv_1
XGS CSS CMRST CMRSTD VDDA VSS sg13g2_nor2_1
XGSI CSSB CSS VDDA VSS sg13g2_inv_1
.ends gs_ota

.subckt gs_ota_cmfb VDDA VSS SP SN VCM2 VCM BP P2 P2B CRS CRSB CSS CSSB
* SP/SN: sensed outputs; VCM2: control of the stage-2 PMOS sources; BP: their nominal bias.
* ---------------- CMFB2: output common mode ----------------
* CC2: 80 fF from the sense plate X2P/X2N to VCM2. The sense plate sits on the output through XS2O
* (closed except in reset). CS2: 80 fF, in parallel with CC2 while P2 is low, refreshed to (VCM, BP)
* while P2 is high.
XCC2P X2P VCM2 cap_cmim w=7.3u l=7.3u
XCC2N X2N VCM2 cap_cmim w=7.3u l=7.3u
XCS2P A2P B2P cap_cmim w=7.3u l=7.3u
XCS2N A2N B2N cap_cmim w=7.3u l=7.3u
* Sense switches, 1u/2u: about 2 kohm with 160 fF behind it, a pole near 500 MHz, far above the
* common-mode loop's crossover.
XS2OP SP X2P CSS CSSB VDDA VSS gs_sw wn=1u wp=2u
XS2ON SN X2N CSS CSSB VDDA VSS gs_sw wn=1u wp=2u
* Refresh switches 2u/4u: a 0.5u/1u gate at mid-rail and 1.08 V cold left CS2 far from refreshed in the
* 0.7 ns of P2, so the common mode crept back over microseconds.
XS2A1 X2P A2P P2B P2 VDDA VSS gs_sw wn=2u wp=4u
XS2A2 X2N A2N P2B P2 VDDA VSS gs_sw wn=2u wp=4u
XS2B1 B2P VCM2 P2B P2 VDDA VSS gs_sw wn=2u wp=4u
XS2B2 B2N VCM2 P2B P2 VDDA VSS gs_sw wn=2u wp=4u
XS2C1 A2P VCM P2 P2B VDDA VSS gs_sw wn=2u wp=4u
XS2C2 A2N VCM P2 P2B VDDA VSS gs_sw wn=2u wp=4u
XS2D1 B2P BP P2 P2B VDDA VSS gs_sw wn=2u wp=4u
XS2D2 B2N BP P2 P2B VDDA VSS gs_sw wn=2u wp=4u

* Reset: sense plates to VCM, control node to its nominal bias BP, outputs left free (no DC path
* from the outputs to VCM in any state: VCM only sees capacitor plates).
XR2C VCM2 BP CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
XR2P X2P VCM CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
XR2N X2N VCM CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
.ends gs_ota_cmfb

.subckt gs_ota_core VDDA VSS INP INN OUTP OUTN VCM VCMI IB P2 P2B CRS CRSB CSS CSSB VCM2 BP VCM1

* ---------------- bias distribution (IB about 10 uA at typical) ----------------
* MB0: the bias diode gs_bias drives; 2.5 uA/um at L = 1u, the density of every NMOS sink below.
XMB0 IB IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* MB1 -> MB2: PMOS master diode BP at 2 uA/um, L = 0.5u, the density of every PMOS source below.
XMB1 BP IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMB2 BP BP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
* VCP: PMOS cascode gate, 5 uA into 30 kohm (0.15 V at typical) keeps the input pair's drains
* near VCP + Vsg, well below VCMI + |Vtp|.
XMPCP VCP BP VDDA VDDA sg13_lv_pmos w=2.5u l=0.5u ng=1
XRCP VCP VSS VSS rppd w=0.5u l=57u b=0
* VCN: NMOS cascode gate = Vgs of a cascode replica (same density) + 5 uA x 40 kohm (0.2 V):
* the stage-1 loads then see about 0.2 V drain-source.
XMPCN VCN BP VDDA VDDA sg13_lv_pmos w=2.5u l=0.5u ng=1
XRCN VCN VCND VSS rppd w=0.5u l=76u b=0
XMCND VCND VCND VSS VSS sg13_lv_nmos w=1.7u l=0.3u ng=1

* ---------------- VCMI: input common mode ----------------
* VCMI = VDDA - Vsg(replica of the input device at its own density) - 10 uA x 24 kohm. The input
* pair's tail then keeps about 0.22 V (typical) and 0.14 V (ss_cold, its vdsat 0.13 V) across it.
XMVD VX VX VDDA VDDA sg13_lv_pmos w=26u l=0.5u ng=2
XRV VX VCMI VSS rppd w=0.5u l=45.6u b=0
XMVS VCMI IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 2 pF decoupling: a top-plate recharge of 2 pF x a few mV moves VCMI by a few mV only.
XCV VCMI VSS cap_cmim w=36.5u l=36.5u

* ---------------- VBN: wide-swing half-circuit replica of stage 1 at 10 uA ----------------
* Same densities as one half of stage 1 (24 uA); MRL is diode-connected through its cascode, so at
* VCM1 = VBN the stage-1 loads carry exactly half the tail current.
XMRT RS BP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
XMRI RD VCMI RS VDDA sg13_lv_pmos w=26u l=0.5u ng=2
XMRC VBN VCP RD VDDA sg13_lv_pmos w=6.7u l=0.3u ng=1
XMRCN VBN VCN RL VSS sg13_lv_nmos w=3.3u l=0.3u ng=1
XMRL RL VBN VSS VSS sg13_lv_nmos w=2.5u l=1.5u ng=1
XCBN VBN VSS cap_cmim w=10u l=10u

* ---------------- VO1R: stage-2 replica, reference for the stage-1 output common mode ----------------
* MRP sources 15 uA; MRS sinks 5 uA through 40 kohm, so MRN2 (same density as stage 2, 10 uA)
* runs at Vds = Vgs + 0.2 V, close to the stage-2 drivers at mid swing.
XMRP R2 BP VDDA VDDA sg13_lv_pmos w=7.5u l=0.5u ng=1
XMRN2 R2 VO1R VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1
XRO1 R2 VO1R VSS rppd w=0.5u l=76u b=0
XMRS VO1R IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XCO1 VO1R VSS cap_cmim w=10u l=10u

* ---------------- stage 1 ----------------
* Tail 48 uA (2 uA/um, L = 0.5u).
XMT TAIL BP VDDA VDDA sg13_lv_pmos w=24u l=0.5u ng=4
* Input pair: W*L = 32 um^2 each: sigma(dVt) = 2.2 mV*um/sqrt(32) = 0.39 mV, 0.55 mV for the pair;
* 0.375 uA/um puts it near weak inversion (gm/Id about 20) for gm1 at little current.
* INP drives the O1N side (its current falls when INP rises, O1N falls, OUTN rises).
XMIP DN INP TAIL VDDA sg13_lv_pmos w=64u l=0.5u ng=8
XMIN DP INN TAIL VDDA sg13_lv_pmos w=64u l=0.5u ng=8
* PMOS cascodes.
XMCPP O1N VCP DN VDDA sg13_lv_pmos w=16u l=0.3u ng=2
XMCPN O1P VCP DP VDDA sg13_lv_pmos w=16u l=0.3u ng=2
* NMOS cascodes.
XMCNP O1N VCN SN VSS sg13_lv_nmos w=8u l=0.3u ng=2
XMCNN O1P VCN SP VSS sg13_lv_nmos w=8u l=0.3u ng=2
* NMOS loads, gate = CMFB1 control. L = 1.5u, strong inversion: low gm against the pair keeps their
* offset share small.
XMLP SN VCM1 VSS VSS sg13_lv_nmos w=6u l=1.5u ng=1
XMLN SP VCM1 VSS VSS sg13_lv_nmos w=6u l=1.5u ng=1

* ---------------- stage 2 ----------------
* NMOS drivers about 120 uA each at typical (6.6 uA/um at L = 0.3u): gm2 about 1.6 mS puts the
* output pole well beyond the loop crossover with 1.7 pF. Their current follows O1 (set by CMFB1).
XMN2P OUTP O1P VSS VSS sg13_lv_nmos w=18u l=0.3u ng=3
XMN2N OUTN O1N VSS VSS sg13_lv_nmos w=18u l=0.3u ng=3
* PMOS sources, gate = CMFB2 control (nominal BP). 52u: at VCM2 = BP they carry what the drivers
* sink at O1 = VO1R, so the CMFB2 reference error (output common mode minus VCM) stays within
* -7..+3 mV over the four corners (nominal devices).
XMP2P OUTP VCM2 VDDA VDDA sg13_lv_pmos w=52u l=0.5u ng=4
XMP2N OUTN VCM2 VDDA VDDA sg13_lv_pmos w=52u l=0.5u ng=4
* Miller capacitors 0.27 pF (13.5 um square) with 5.2 kohm rppd nulling resistors (20 squares): loop
* crossover 46 MHz at 62 deg at ss_cold in the MDAC feedback (0.4 pF gave 37 MHz at 72 deg); MINUS
* (Metal5) on the output.
XRZP O1P ZP VSS rppd w=1u l=20u b=0
XCCP ZP OUTP cap_cmim w=13.5u l=13.5u
XRZN O1N ZN VSS rppd w=1u l=20u b=0
XCCN ZN OUTN cap_cmim w=13.5u l=13.5u

* ---------------- CMFB1: stage-1 output common mode ----------------
* Same structure as CMFB2: CC1 from the sense plate X1P/X1N to VCM1, CS1 refreshed to (VO1R, VBN).
XCC1P X1P VCM1 cap_cmim w=5.2u l=5.2u
XCC1N X1N VCM1 cap_cmim w=5.2u l=5.2u
XCS1P A1P B1P cap_cmim w=5.2u l=5.2u
XCS1N A1N B1N cap_cmim w=5.2u l=5.2u
XS1OP O1P X1P CSS CSSB VDDA VSS gs_sw wn=0.5u wp=1u
XS1ON O1N X1N CSS CSSB VDDA VSS gs_sw wn=0.5u wp=1u
* Refresh switches 1u/2u (see CMFB2).
XS1A1 X1P A1P P2B P2 VDDA VSS gs_sw wn=1u wp=2u
XS1A2 X1N A1N P2B P2 VDDA VSS gs_sw wn=1u wp=2u
XS1B1 B1P VCM1 P2B P2 VDDA VSS gs_sw wn=1u wp=2u
XS1B2 B1N VCM1 P2B P2 VDDA VSS gs_sw wn=1u wp=2u
XS1C1 A1P VO1R P2 P2B VDDA VSS gs_sw wn=1u wp=2u
XS1C2 A1N VO1R P2 P2B VDDA VSS gs_sw wn=1u wp=2u
XS1D1 B1P VBN P2 P2B VDDA VSS gs_sw wn=1u wp=2u
XS1D2 B1N VBN P2 P2B VDDA VSS gs_sw wn=1u wp=2u

* ---------------- CMFB1 reset: nominal charge (VO1R - VBN), stage-1 outputs left free ----------------
XR1C VCM1 VBN CRS CRSB VDDA VSS gs_sw wn=0.3u wp=0.6u
XR1P X1P VO1R CRS CRSB VDDA VSS gs_sw wn=0.3u wp=0.6u
XR1N X1N VO1R CRS CRSB VDDA VSS gs_sw wn=0.3u wp=0.6u

* Wire loads (estimates until drawn): stage-1 outputs and Miller nodes short; outputs long.
XPO1P O1P VSS cparasitic c=2f
XPO1N O1N VSS cparasitic c=2f
XPOP OUTP VSS cparasitic c=5f
XPON OUTN VSS cparasitic c=5f
XPIP INP VSS cparasitic c=3f
XPIN INN VSS cparasitic c=3f
.ends gs_ota_core
