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
