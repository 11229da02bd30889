# gs_ota_core: bias, both stages, Miller compensation and CMFB1
source [file dirname [info script]]/rows.tcl

set switches {
    {XS1OP O1P X1P CSS CSSB 0.5 1}
    {XS1ON O1N X1N CSS CSSB 0.5 1}
    {XS1A1 X1P A1P CKB CK 1 2}
    {XS1A2 X1N A1N CKB CK 1 2}
    {XS1B1 B1P VCM1 CKB CK 1 2}
    {XS1B2 B1N VCM1 CKB CK 1 2}
    {XS1C1 A1P VO1R CK CKB 1 2}
    {XS1C2 A1N VO1R CK CKB 1 2}
    {XS1D1 B1P VBN CK CKB 1 2}
    {XS1D2 B1N VBN CK CKB 1 2}
    {XR1C VCM1 VBN CRS CRSB 0.3 0.6}
    {XR1P X1P VO1R CRS CRSB 0.3 0.6}
    {XR1N X1N VO1R CRS CRSB 0.3 0.6}
    {XRS1 O1P O1N RSTG RSTGB 4 8}
}

# Input pair: A = XMIP, B = XMIN, four units of two 8u fingers each, ABBA ABBA between dummies
set A [dev XMIP [pch 8 0.5 2] DN INP TAIL]
set B [dev XMIN [pch 8 0.5 2] DP INN TAIL]
set pair [lmap u {A B B A A B B A} { set $u }]

# Every unit keeps the schematic's finger width (w/ng): a narrower finger shifts its threshold, so
# the single-finger loads XMLP and XMLN stay whole, side by side.

# Stage 2 sources (four units of two 8.5u fingers a side) and drivers (three 7.5u fingers a side), interdigitated
set P2P [dev XMP2P [pch 8.5 0.5 2] OUTP VCM2 VDDA]
set P2N [dev XMP2N [pch 8.5 0.5 2] OUTN VCM2 VDDA]
set N2P [dev XMN2P [nch 7.5 0.3 1] OUTP O1P VSS]
set N2N [dev XMN2N [nch 7.5 0.3 1] OUTN O1N VSS]

# Rows top to bottom: bias passives, bias PMOS, stage PMOS, stage NMOS, Miller and CMFB1
# capacitors, CMFB1 switches, bias NMOS. The stage-1 outputs stay between the stage rows and the
# Miller row.
set rows [list \
    [list p VSS [list \
        [res XRV 0.5 45.6 VX VCMI] \
        [res XRCP 0.5 57 VCP VSS] \
        [res XRCN 0.5 90 VCN VCND] \
        [res XRO1 0.5 76 R2 VO1R] \
        [cap XCBN 10 VBN VSS] \
        [cap XCO1 10 VO1R VSS] \
        [cap XCV 36.5 VCMI VSS]]] \
    [list n VDDA [list \
        [dev DUMMY [pch 5 0.5 1] VDDA VDDA VDDA] \
        [dev XMRP [pch 7.5 0.5 1] R2 BP VDDA] \
        [dev XMPCP [pch 2.5 0.5 1] VCP BP VDDA] \
        [dev XMB2 [pch 5 0.5 1] BP BP VDDA] \
        [dev XMRT [pch 5 0.5 1] RS BP VDDA] \
        [dev XMPCN [pch 2.5 0.5 1] VCN BP VDDA] \
        [dev XMVD [pch 6.5 0.5 4] VX VX VDDA] \
        [dev XMRI [pch 6.5 0.5 4] RD VCMI RS] \
        [dev XMRC [pch 6.7 0.3 1] VBN VCP RD] \
        [dev DUMMY [pch 5 0.5 1] VDDA VDDA VDDA]]] \
    [list n VDDA [concat \
        [list [dev DUMMY [pch 8.5 0.5 2] VDDA VDDA VDDA] $P2P $P2N $P2N $P2P] \
        [list [dev XMCPP [pch 8 0.3 1] O1N VCP DN] [dev XMCPN [pch 8 0.3 1] O1P VCP DP]] \
        [list [dev XMT [pch 6 0.5 2] TAIL BP VDDA] [dev DUMMY [pch 8 0.5 1] VDDA VDDA VDDA]] \
        $pair \
        [list [dev DUMMY [pch 8 0.5 1] VDDA VDDA VDDA] [dev XMT [pch 6 0.5 2] TAIL BP VDDA]] \
        [list [dev XMCPN [pch 8 0.3 1] O1P VCP DP] [dev XMCPP [pch 8 0.3 1] O1N VCP DN]] \
        [list $P2P $P2N $P2N $P2P [dev DUMMY [pch 8.5 0.5 2] VDDA VDDA VDDA]]]] \
    [list p VSS [concat \
        [list [dev DUMMY [nch 7.5 0.3 1] VSS VSS VSS] $N2P $N2N $N2P] \
        [list [dev XMCNP [nch 4 0.3 1] O1N VCN SN] [dev XMCNN [nch 4 0.3 1] O1P VCN SP]] \
        [list [dev XMLP [nch 6 1.5 1] SN VCM1 VSS] [dev XMLN [nch 6 1.5 1] SP VCM1 VSS]] \
        [list [dev XMCNN [nch 4 0.3 1] O1P VCN SP] [dev XMCNP [nch 4 0.3 1] O1N VCN SN]] \
        [list $N2N $N2P $N2N [dev DUMMY [nch 7.5 0.3 1] VSS VSS VSS]]]] \
    [list p VSS [list \
        [cap XCCP 16 ZP OUTP] \
        [res XRZP 1 28 O1P ZP] \
        [cap XCC1P 10.4 X1P VCM1] \
        [cap XCS1P 10.4 A1P B1P] \
        [cap XCS1N 10.4 A1N B1N] \
        [cap XCC1N 10.4 X1N VCM1] \
        [res XRZN 1 28 O1N ZN] \
        [cap XCCN 16 ZN OUTN]]] \
    [list n VDDA [lmap s $switches { swp {*}$s }]] \
    [list p VSS [lmap s $switches { swn {*}$s }]] \
    [list p VSS [list \
        [dev DUMMY [nch 4 1 1] VSS VSS VSS] \
        [dev XMRS [nch 2 1 1] VO1R IB VSS] \
        [dev XMB1 [nch 4 1 1] BP IB VSS] \
        [dev XMB0 [nch 4 1 1] IB IB VSS] \
        [dev XMVS [nch 4 1 1] VCMI IB VSS] \
        [dev DUMMY [nch 4 1 1] VSS VSS VSS] \
        [dev XMCND [nch 1.7 0.3 1] VCND VCND VSS] \
        [dev XMRCN [nch 3.3 0.3 1] VBN VCN RL] \
        [dev XMRL [nch 2.5 1.5 1] RL VBN VSS] \
        [dev XMRN2 [nch 2 0.3 1] R2 VO1R VSS] \
        [dev DUMMY [nch 2 0.3 1] VSS VSS VSS]]]]

# Supplies and biases: tracks and spines of the signals alternate with these
set rows::quiet {VDDA VSS BP VCP VCN VCM1 VCM2 IB VCMI CK CKB CRS CRSB CSS CSSB RSTG RSTGB VCND}

rows::build gs_ota_core {VDDA VSS INP INN OUTP OUTN VCM VCMI IB CK CKB CRS CRSB CSS CSSB VCM2 BP VCM1 RSTG RSTGB} $rows
rows::write gs_ota_core
