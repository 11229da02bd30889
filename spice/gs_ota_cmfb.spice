* gs_ota_cmfb: switched-capacitor common-mode feedback of the amplifier output
.subckt gs_ota_cmfb VDDA VSS SP SN VCM2 VCM BP CK CKB CRS CRSB CSS CSSB
* SP/SN: sensed outputs; VCM2: control of the stage-2 PMOS sources; BP: their nominal bias.
* ---------------- CMFB2: output common mode ----------------
* CC2: 80 fF from the sense plate X2P/X2N to VCM2. The sense plate sits on the output through XS2O
* (closed except during the precharge). CS2: 80 fF, in parallel with CC2 while CK is low, refreshed to
* (VCM, BP) while CK is high.
XCC2P X2P VCM2 cap_cmim w=7.3u l=7.3u
XCC2N X2N VCM2 cap_cmim w=7.3u l=7.3u
XCS2P A2P B2P cap_cmim w=7.3u l=7.3u
XCS2N A2N B2N cap_cmim w=7.3u l=7.3u
* Sense switches, 1u/2u: about 2 kohm with 160 fF behind it, a pole near 500 MHz, far above the
* common-mode loop's crossover.
XS2OP SP X2P CSS CSSB VDDA VSS gs_sw wn=1u wp=2u
XS2ON SN X2N CSS CSSB VDDA VSS gs_sw wn=1u wp=2u
* Refresh switches 2u/4u: a 0.5u/1u gate at mid-rail and 1.08 V cold left CS2 far from refreshed in the
* 0.7 ns of a step-boundary refresh, so the common mode crept back over microseconds.
XS2A1 X2P A2P CKB CK VDDA VSS gs_sw wn=2u wp=4u
XS2A2 X2N A2N CKB CK VDDA VSS gs_sw wn=2u wp=4u
XS2B1 B2P VCM2 CKB CK VDDA VSS gs_sw wn=2u wp=4u
XS2B2 B2N VCM2 CKB CK VDDA VSS gs_sw wn=2u wp=4u
XS2C1 A2P VCM CK CKB VDDA VSS gs_sw wn=2u wp=4u
XS2C2 A2N VCM CK CKB VDDA VSS gs_sw wn=2u wp=4u
XS2D1 B2P BP CK CKB VDDA VSS gs_sw wn=2u wp=4u
XS2D2 B2N BP CK CKB VDDA VSS gs_sw wn=2u wp=4u

* Precharge: sense plates to VCM, control node to its nominal bias BP, outputs left free (no DC path
* from the outputs to VCM in any state: VCM only sees capacitor plates).
XR2C VCM2 BP CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
XR2P X2P VCM CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
XR2N X2N VCM CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
.ends gs_ota_cmfb
