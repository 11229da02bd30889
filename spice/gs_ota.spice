* gs_ota: two-stage fully differential Miller amplifier with two switched-capacitor CMFB loops
* INP is the inverting input for OUTP. VCM is a reference only (capacitor plates, no DC current); VCMI,
* the top-plate reset level, is generated here. CK refreshes the CMFB, CMRST precharges its capacitors to
* the nominal charge with the outputs left free, RSTG shorts the stage-1 outputs.
* A direct capacitive sense is non-inverting, so it can only steer the last stage with the right sign:
* CMFB2 senses OUTP/OUTN and steers the stage-2 PMOS sources (VCM2); CMFB1 senses the stage-1 outputs and
* steers the stage-1 NMOS loads (VCM1) towards VO1R, the gate voltage of a stage-2 replica at its nominal
* current.
.subckt gs_ota VDDA VSS INP INN OUTP OUTN VCM VCMI IB CK CKB CMRST CMRSTB RSTG RSTGB
* Core and CMFB2 are two cells so that a bench can break the output common-mode loop at the sense
* capacitors.
XCORE VDDA VSS INP INN OUTP OUTN VCM VCMI IB CK CKB CRS CRSB CSS CSSB VCM2 BP VCM1 RSTG RSTGB gs_ota_core
XCMFB VDDA VSS OUTP OUTN VCM2 VCM BP CK CKB CRS CRSB CSS CSSB gs_ota_cmfb
* Precharge controls, break-before-make: CRS closes the precharge switches (sense plates to their
* references, control nodes to their nominal bias), CSS closes the sense switches (sense plates to the
* outputs). CRS = CMRST and CMRSTD, CSS = not (CMRST or CMRSTD), CMRSTD being CMRST delayed by about
* 1 ns (20 kohm rppd into 50 fF): on entering the precharge the sense switches open first, on leaving it
* the precharge switches open first, so no sensed output is ever tied to VCM, not even for an edge.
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
