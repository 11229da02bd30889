* gs_ota_core: bias, both stages, Miller compensation and the stage-1 CMFB of the amplifier
.subckt gs_ota_core VDDA VSS INP INN OUTP OUTN VCM VCMI IB CK CKB CRS CRSB CSS CSSB VCM2 BP VCM1 RSTG RSTGB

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
* VCN: NMOS cascode gate = Vgs of a cascode replica (same density) + 5 uA x 47 kohm (0.235 V):
* the stage-1 loads then see about 0.24 V drain-source. With 40 kohm they sat at the edge of
* saturation at ss_hot and the gain at the swing ends was 66.7 dB.
XMPCN VCN BP VDDA VDDA sg13_lv_pmos w=2.5u l=0.5u ng=1
XRCN VCN VCND VSS rppd w=0.5u l=90u b=0
XMCND VCND VCND VSS VSS sg13_lv_nmos w=1.7u l=0.3u ng=1

* ---------------- VCMI: input common mode ----------------
* VCMI = VDDA - Vsg(replica of the input device at its own density) - 10 uA x 24 kohm. The input
* pair's tail then keeps about 0.22 V (typical) and 0.14 V (ss_cold, its vdsat 0.13 V) across it.
XMVD VX VX VDDA VDDA sg13_lv_pmos w=26u l=0.5u ng=4
XRV VX VCMI VSS rppd w=0.5u l=45.6u b=0
XMVS VCMI IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 2 pF decoupling: a top-plate recharge of 2 pF x a few mV moves VCMI by a few mV only.
XCV VCMI VSS cap_cmim w=36.5u l=36.5u

* ---------------- VBN: wide-swing half-circuit replica of stage 1 at 10 uA ----------------
* Same densities as one half of stage 1 (24 uA); MRL is diode-connected through its cascode, so at
* VCM1 = VBN the stage-1 loads carry exactly half the tail current.
XMRT RS BP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
XMRI RD VCMI RS VDDA sg13_lv_pmos w=26u l=0.5u ng=4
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
* NMOS drivers about 150 uA each at typical (6.6 uA/um at L = 0.3u): gm2 about 2 mS puts the output
* pole well beyond the loop crossover with the converter's load of about 1.8 pF. Their current follows O1
* (set by CMFB1).
XMN2P OUTP O1P VSS VSS sg13_lv_nmos w=22.5u l=0.3u ng=3
XMN2N OUTN O1N VSS VSS sg13_lv_nmos w=22.5u l=0.3u ng=3
* PMOS sources, gate = CMFB2 control (nominal BP). 68u: at VCM2 = BP they carry about what the drivers
* sink at O1 = VO1R. The CMFB2 reference error (output common mode minus VCM) sets both the start-up common
* mode and the step-end one, which the boundary refreshes creep upwards, so it is left a few mV low.
XMP2P OUTP VCM2 VDDA VDDA sg13_lv_pmos w=68u l=0.5u ng=8
XMP2N OUTN VCM2 VDDA VDDA sg13_lv_pmos w=68u l=0.5u ng=8
* Miller capacitors 0.39 pF (16 um square) with 7.3 kohm rppd nulling resistors (28 squares), whose zero
* sits below the output pole. MINUS (Metal5) on the output.
XRZP O1P ZP VSS rppd w=1u l=28u b=0
XCCP ZP OUTP cap_cmim w=16u l=16u
XRZN O1N ZN VSS rppd w=1u l=28u b=0
XCCN ZN OUTN cap_cmim w=16u l=16u

* ---------------- CMFB1: stage-1 output common mode ----------------
* Same structure as CMFB2: CC1 from the sense plate X1P/X1N to VCM1, CS1 refreshed to (VO1R, VBN).
* 160 fF each: near 0.43 V the refresh switches conduct through their NMOS alone, and their uncancelled
* channel charge on 40 fF held the stage-1 common mode 20 to 45 mV off, drifting over a conversion (an
* output common-mode error of 60 mV at tt).
XCC1P X1P VCM1 cap_cmim w=10.4u l=10.4u
XCC1N X1N VCM1 cap_cmim w=10.4u l=10.4u
XCS1P A1P B1P cap_cmim w=10.4u l=10.4u
XCS1N A1N B1N cap_cmim w=10.4u l=10.4u
XS1OP O1P X1P CSS CSSB VDDA VSS gs_sw wn=0.5u wp=1u
XS1ON O1N X1N CSS CSSB VDDA VSS gs_sw wn=0.5u wp=1u
* Refresh switches 1u/2u (see CMFB2).
XS1A1 X1P A1P CKB CK VDDA VSS gs_sw wn=1u wp=2u
XS1A2 X1N A1N CKB CK VDDA VSS gs_sw wn=1u wp=2u
XS1B1 B1P VCM1 CKB CK VDDA VSS gs_sw wn=1u wp=2u
XS1B2 B1N VCM1 CKB CK VDDA VSS gs_sw wn=1u wp=2u
XS1C1 A1P VO1R CK CKB VDDA VSS gs_sw wn=1u wp=2u
XS1C2 A1N VO1R CK CKB VDDA VSS gs_sw wn=1u wp=2u
XS1D1 B1P VBN CK CKB VDDA VSS gs_sw wn=1u wp=2u
XS1D2 B1N VBN CK CKB VDDA VSS gs_sw wn=1u wp=2u

* ---------------- CMFB1 precharge: nominal charge (VO1R - VBN), stage-1 outputs left free ----------------
XR1C VCM1 VBN CRS CRSB VDDA VSS gs_sw wn=0.3u wp=0.6u
XR1P X1P VO1R CRS CRSB VDDA VSS gs_sw wn=0.3u wp=0.6u
XR1N X1N VO1R CRS CRSB VDDA VSS gs_sw wn=0.3u wp=0.6u

* ---------------- reset: stage-1 outputs shorted ----------------
* In reset the stage-1 outputs are shorted too, so stage 2 alone works against the output short: with only
* the outputs shorted, the stage-1 difference left by the last step held the outputs tens of mV apart.
* The stage-1 outputs sit near 0.45 V, where the NMOS of a gate still conducts at ss_cold.
XRS1 O1P O1N RSTG RSTGB VDDA VSS gs_sw wn=4u wp=8u

.ends gs_ota_core
