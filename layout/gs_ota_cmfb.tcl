# gs_ota_cmfb: CMFB2 capacitors and switches
source [file dirname [info script]]/rows.tcl

set switches {
    {XS2OP SP X2P CSS CSSB 1 2}
    {XS2ON SN X2N CSS CSSB 1 2}
    {XS2A1 X2P A2P CKB CK 2 4}
    {XS2A2 X2N A2N CKB CK 2 4}
    {XS2B1 B2P VCM2 CKB CK 2 4}
    {XS2B2 B2N VCM2 CKB CK 2 4}
    {XS2C1 A2P VCM CK CKB 2 4}
    {XS2C2 A2N VCM CK CKB 2 4}
    {XS2D1 B2P BP CK CKB 2 4}
    {XS2D2 B2N BP CK CKB 2 4}
    {XR2C VCM2 BP CRS CRSB 0.5 1}
    {XR2P X2P VCM CRS CRSB 0.5 1}
    {XR2N X2N VCM CRS CRSB 0.5 1}
}

# Sense and stored capacitors, mirrored about the middle
set rows [list \
    [list p VSS [list \
        [cap XCC2P 7.3 X2P VCM2] \
        [cap XCS2P 7.3 A2P B2P] \
        [cap XCS2N 7.3 A2N B2N] \
        [cap XCC2N 7.3 X2N VCM2]]] \
    [list n VDDA [lmap s $switches { swp {*}$s }]] \
    [list p VSS [lmap s $switches { swn {*}$s }]]]

rows::build gs_ota_cmfb {VDDA VSS SP SN VCM2 VCM BP CK CKB CRS CRSB CSS CSSB} $rows
rows::write gs_ota_cmfb
