# gs_ota_cmfb: CMFB2 capacitors and switches
source [file dirname [info script]]/rows.tcl

set switches {
    {XS2OP SP X2P CSS CSSB 1 2}
    {XS2ON SN X2N CSS CSSB 1 2}
    {XS2A1 X2P A2P CKB CK 2 4}
    {XS2A2 X2N A2N CKB CK 2 4}
    {XS2B1 B2P VCM2 CKB CK 2.5 3.5}
    {XS2B2 B2N VCM2 CKB CK 2.5 3.5}
    {XS2C1 A2P VCM CK CKB 2 4}
    {XS2C2 A2N VCM CK CKB 2 4}
    {XS2D1 B2P BPR CK CKB 2 4}
    {XS2D2 B2N BPR CK CKB 2 4}
    {XS2T1 T2 VCM2 CKB CK 2.5 3.5}
    {XS2T2 T2 VS CK CKB 2 4}
    {XR2C VCM2 BP CRS CRSB 0.5 1}
    {XR2R VS BP CRS CRSB 0.5 1}
    {XR2P X2P VCM CRS CRSB 0.5 1}
    {XR2N X2N VCM CRS CRSB 0.5 1}
}

# Sense and stored capacitors mirrored about the middle, the reference's capacitors and its follower
set rows [list \
    [list p VSS [list \
        [cap XCC2P 7.3 X2P VCM2] \
        [cap XCS2P 7.3 A2P B2P] \
        [cap XCS2N 7.3 A2N B2N] \
        [cap XCC2N 7.3 X2N VCM2]]] \
    [list n VDDA [lmap s $switches { swp {*}$s }]] \
    [list p VSS [lmap s $switches { swn {*}$s }]] \
    [list p VSS [list \
        [cap XCT 8.1 T2 VDDA] \
        [cap XCBP 18.2 BPR VDDA] \
        [cap XCB 36.5 VS VDDA]]] \
    [list n VDDA [list \
        [dev DUMMY [pch 2.5 1 1] VDDA VDDA VDDA] \
        [dev XMPA [pch 2.5 1 1] NA NA VDDA] \
        [dev XMPB [pch 2.5 1 1] BPR NA VDDA] \
        [dev XMBS [pch 1.25 0.5 1] NB BP VDDA] \
        [dev DUMMY [pch 2.5 1 1] VDDA VDDA VDDA]]] \
    [list p VSS [list \
        [dev DUMMY [nch 8 1 1] VSS VSS VSS] \
        [dev XMBA [nch 8 1 1] NA VS TB] \
        [dev XMBB [nch 8 1 1] BPR BPR TB] \
        [dev DUMMY [nch 8 1 1] VSS VSS VSS] \
        [dev XMBT [nch 2 1 1] TB NB VSS] \
        [dev XMBD [nch 1 1 1] NB NB VSS]]]]

rows::build gs_ota_cmfb {VDDA VSS SP SN VCM2 VCM BP CK CKB CRS CRSB CSS CSSB} $rows
rows::write gs_ota_cmfb
