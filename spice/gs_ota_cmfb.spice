* gs_ota_cmfb: switched-capacitor common-mode feedback of the amplifier output
.subckt gs_ota_cmfb VDDA VSS SP SN VCM2 VCM BP CK CKB CRS CRSB CSS CSSB
* SP/SN: sensed outputs; VCM2: control of the stage-2 PMOS sources; BP: their nominal bias.
* ---------------- CMFB2: output common mode ----------------
* CC2: 80 fF from the sense plate X2P/X2N to VCM2. The sense plate sits on the output through XS2O
* (closed except during the precharge). CS2: 80 fF, in parallel with CC2 while CK is low, refreshed to
* (VCM, BPR) while CK is high.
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
XS2B1 B2P VCM2 CKB CK VDDA VSS gs_sw wn=2.5u wp=3.5u
XS2B2 B2N VCM2 CKB CK VDDA VSS gs_sw wn=2.5u wp=3.5u
XS2C1 A2P VCM CK CKB VDDA VSS gs_sw wn=2u wp=4u
XS2C2 A2N VCM CK CKB VDDA VSS gs_sw wn=2u wp=4u
XS2D1 B2P BPR CK CKB VDDA VSS gs_sw wn=2u wp=4u
XS2D2 B2N BPR CK CKB VDDA VSS gs_sw wn=2u wp=4u

* ---------------- tracking reference BPR ----------------
* Refreshing CS2 to a fixed BP leaves the output common mode off by what the stage needs on VCM2 minus
* BP (up to 36 mV at ss_cold, extracted). CS2 is refreshed to BPR instead, a buffered average of the
* settled VCM2, so the error integrates away.
* CT 100 fF samples VCM2 at the end of each sense phase and shares it with CB 2 pF: VS moves a
* twenty-first of the way per refresh, a tenth of the fast loop's pace. Both on VDDA, like the gates
* they bias.
XCT T2 VDDA cap_cmim w=8.1u l=8.1u
XCB VS VDDA cap_cmim w=36.5u l=36.5u
XS2T1 T2 VCM2 CKB CK VDDA VSS gs_sw wn=2.5u wp=3.5u
XS2T2 T2 VS CK CKB VDDA VSS gs_sw wn=2u wp=4u
* Follower BPR = VS, five transistors with the output device as the diode. It must sink most: CS2's
* refresh pumps charge into BPR whenever the outputs sit low, and a buffer that could not sink let that
* pump hold the loop with both outputs at 0 V. NMOS pair in weak inversion (VS 0.53 to 0.83 V over the
* corners), tail 5 uA from a BP-fed diode. The PMOS mirror runs at the BP diode's density, so its drains
* sit near BPR and the pair sees equal Vds: at L = 2u they did not, and BPR sat 5 mV under VS.
XMBS NB BP VDDA VDDA sg13_lv_pmos w=1.25u l=0.5u ng=1
XMBD NB NB VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMBT TB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMBA NA VS TB VSS sg13_lv_nmos w=8u l=1u ng=1
XMBB BPR BPR TB VSS sg13_lv_nmos w=8u l=1u ng=1
XMPA NA NA VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XMPB BPR NA VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
* 0.5 pF holds BPR through CS2's refresh kicks
XCBP BPR VDDA cap_cmim w=18.2u l=18.2u

* Precharge: sense plates to VCM, control node to its nominal bias BP, outputs left free (no DC path
* from the outputs to VCM in any state: VCM only sees capacitor plates).
XR2C VCM2 BP CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
XR2R VS BP CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
XR2P X2P VCM CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
XR2N X2N VCM CRS CRSB VDDA VSS gs_sw wn=0.5u wp=1u
.ends gs_ota_cmfb
