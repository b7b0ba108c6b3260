# gleak_integ1 from the kit's device generators, run by magic -dnull in the project root

# device sizes
# W is the schematic's total width, and fingers (per piece) and pieces are the layout's. Parallel
# pieces merge in LVS, so a device may be split for interdigitation. Devices shorter than 0.35 um
# keep one finger a piece, because the generator puts every second gate contact on top for them.
#   name     kind      W     L     fingers pieces  drain  gate   source body
set devices {
    MTAIL    pfet      40    1     4   2   TAIL   VBP    VDD    VDD
    MINP     pfet_lvt  20    0.35  2   2   FP     SP     TAIL   TAIL
    MINM     pfet_lvt  20    0.35  2   2   FM     SM     TAIL   TAIL
    MSNKP    nfet      20    1     2   2   FP     VBN    VSS    VSS
    MSNKM    nfet      20    1     2   2   FM     VBN    VSS    VSS
    MCNP     nfet      8     0.2   1   2   OUTP   VBNC   FP     VSS
    MCNM     nfet      8     0.2   1   2   OUTM   VBNC   FM     VSS
    MCPP     pfet      40    0.5   4   2   OUTP   VBPC   UP     VDD
    MCPM     pfet      40    0.5   4   2   OUTM   VBPC   UM     VDD
    MTOPP    pfet      16.5  1     2   2   UP     CMC    VDD    VDD
    MTOPM    pfet      16.5  1     2   2   UM     CMC    VDD    VDD
    MCMOFF   pfet_hvt  0.5   0.15  1   1   CMC    EN     VDD    VDD

    SROPN    nfet_lvt  0.5   0.15  1   1   RAP    P1     OUTP   VSS
    SROPP    pfet_lvt  1     0.35  1   1   RAP    P1B    OUTP   VDD
    SRCPN    nfet_lvt  0.5   0.15  1   1   RBP    P1     CMC    VSS
    SRCPP    pfet_lvt  1     0.35  1   1   RBP    P1B    CMC    VDD
    SRVPN    nfet_lvt  0.5   0.15  1   1   RAP    P2     VCM    VSS
    SRVPP    pfet_lvt  1     0.35  1   1   RAP    P2B    VCM    VDD
    SRBPN    nfet_lvt  0.5   0.15  1   1   RBP    P2     VBP    VSS
    SRBPP    pfet_lvt  1     0.35  1   1   RBP    P2B    VBP    VDD
    SROMN    nfet_lvt  0.5   0.15  1   1   RAM    P1     OUTM   VSS
    SROMP    pfet_lvt  1     0.35  1   1   RAM    P1B    OUTM   VDD
    SRCMN    nfet_lvt  0.5   0.15  1   1   RBM    P1     CMC    VSS
    SRCMP    pfet_lvt  1     0.35  1   1   RBM    P1B    CMC    VDD
    SRVMN    nfet_lvt  0.5   0.15  1   1   RAM    P2     VCM    VSS
    SRVMP    pfet_lvt  1     0.35  1   1   RAM    P2B    VCM    VDD
    SRBMN    nfet_lvt  0.5   0.15  1   1   RBM    P2     VBP    VSS
    SRBMP    pfet_lvt  1     0.35  1   1   RBM    P2B    VBP    VDD

    XENBP    pfet_hvt  1     0.15  1   1   ENB    EN     VDD    VDD
    XENBN    nfet      0.5   0.15  1   1   ENB    EN     VSS    VSS
    XRSTBP   pfet_hvt  1     0.15  1   1   RSTB   RST    VDD    VDD
    XRSTBN   nfet      0.5   0.15  1   1   RSTB   RST    VSS    VSS
    XCALBP   pfet_hvt  1     0.15  1   1   CALB   CAL    VDD    VDD
    XCALBN   nfet      0.5   0.15  1   1   CALB   CAL    VSS    VSS
    XSINPA   pfet_hvt  1     0.15  1   1   SINB   P1     VDD    VDD
    XSINPB   pfet_hvt  1     0.15  1   1   SINB   CALB   VDD    VDD
    XSINNA   nfet      1     0.15  1   1   SINB   P1     XSINX  VSS
    XSINNB   nfet      1     0.15  1   1   XSINX  CALB   VSS    VSS
    XSINIP   pfet_hvt  2     0.15  1   1   SIN    SINB   VDD    VDD
    XSININ   nfet      1     0.15  1   1   SIN    SINB   VSS    VSS
    XSCMPA   pfet_hvt  1     0.15  1   1   SCMB   P1     VDD    VDD
    XSCMPB   pfet_hvt  1     0.15  1   1   SCMB   CAL    VDD    VDD
    XSCMNA   nfet      1     0.15  1   1   SCMB   P1     XSCMX  VSS
    XSCMNB   nfet      1     0.15  1   1   XSCMX  CAL    VSS    VSS
    XSCMIP   pfet_hvt  2     0.15  1   1   SCM    SCMB   VDD    VDD
    XSCMIN   nfet      1     0.15  1   1   SCM    SCMB   VSS    VSS
    XGPPA    pfet_hvt  1     0.15  1   1   GPB    P2     VDD    VDD
    XGPPB    pfet_hvt  1     0.15  1   1   GPB    DP     VDD    VDD
    XGPNA    nfet      1     0.15  1   1   GPB    P2     XGPX   VSS
    XGPNB    nfet      1     0.15  1   1   XGPX   DP     VSS    VSS
    XGPIP    pfet_hvt  2     0.15  1   1   GP     GPB    VDD    VDD
    XGPIN    nfet      1     0.15  1   1   GP     GPB    VSS    VSS
    XGMPA    pfet_hvt  1     0.15  1   1   GMB    P2     VDD    VDD
    XGMPB    pfet_hvt  1     0.15  1   1   GMB    DM     VDD    VDD
    XGMNA    nfet      1     0.15  1   1   GMB    P2     XGMX   VSS
    XGMNB    nfet      1     0.15  1   1   XGMX   DM     VSS    VSS
    XGMIP    pfet_hvt  2     0.15  1   1   GM     GMB    VDD    VDD
    XGMIN    nfet      1     0.15  1   1   GM     GMB    VSS    VSS

    STVP     nfet      4     0.15  1   1   TP     P1E    VCMI   VSS
    STSP     nfet      4     0.15  1   1   TP     P2E    SP     VSS
    SPDP     nfet      0.5   0.15  1   1   SP     ENB    VCMI   VSS
    SINPN    nfet_lvt  6     0.15  1   1   BP     SIN    VINP   VSS
    SINPP    pfet_lvt  12    0.35  2   1   BP     SINB   VINP   VDD
    SCMPN    nfet_lvt  6     0.15  1   1   BP     SCM    VCM    VSS
    SCMPP    pfet_lvt  12    0.35  2   1   BP     SCMB   VCM    VDD
    SDPPN    nfet_lvt  4     0.15  1   1   BP     GP     VREFP  VSS
    SDPPP    pfet_lvt  12    0.35  2   1   BP     GPB    VREFP  VDD
    SDMPN    nfet_lvt  4     0.15  1   1   BP     GM     VREFN  VSS
    SDMPP    pfet_lvt  12    0.35  2   1   BP     GMB    VREFN  VDD
    STVM     nfet      4     0.15  1   1   TM     P1E    VCMI   VSS
    STSM     nfet      4     0.15  1   1   TM     P2E    SM     VSS
    SPDM     nfet      0.5   0.15  1   1   SM     ENB    VCMI   VSS
    SINMN    nfet_lvt  6     0.15  1   1   BM     SIN    VINM   VSS
    SINMP    pfet_lvt  12    0.35  2   1   BM     SINB   VINM   VDD
    SCMMN    nfet_lvt  6     0.15  1   1   BM     SCM    VCM    VSS
    SCMMP    pfet_lvt  12    0.35  2   1   BM     SCMB   VCM    VDD
    SDPMN    nfet_lvt  4     0.15  1   1   BM     GP     VREFN  VSS
    SDPMP    pfet_lvt  12    0.35  2   1   BM     GPB    VREFN  VDD
    SDMMN    nfet_lvt  4     0.15  1   1   BM     GM     VREFP  VSS
    SDMMP    pfet_lvt  12    0.35  2   1   BM     GMB    VREFP  VDD

    SCALRN   nfet_lvt  0.5   0.15  1   1   BCALP  SCM    VREFP  VSS
    SCALRP   pfet_lvt  1     0.35  1   1   BCALP  SCMB   VREFP  VDD
    SCALVN   nfet_lvt  0.5   0.15  1   1   BCALP  CALB   VCM    VSS
    SCALVP   pfet_lvt  1     0.35  1   1   BCALP  CAL    VCM    VDD
    SCAL2N   nfet_lvt  0.5   0.15  1   1   BCALP  P2     VCM    VSS
    SCAL2P   pfet_lvt  1     0.35  1   1   BCALP  P2B    VCM    VDD

    SRSTS    nfet      2     0.15  1   1   SP     RST    SM     VSS
    SRSTON   nfet_lvt  8     0.15  1   1   OUTP   RST    OUTM   VSS
    SRSTOP   pfet_lvt  16    0.35  2   1   OUTP   RSTB   OUTM   VDD
}

# capacitor sizes
#   name     side   top    bottom
set capacitors {
    CCP      5      CMC    OUTP
    CRP      5      RBP    RAP
    CCM      5      CMC    OUTM
    CRM      5      RBM    RAM
    CCALP    2.24   TP     BCALP
    CCALM    2.24   TM     VCM
}
set unit_side 11.18
set unit_groups {
    s  {CSP TP BP 4}
    t  {CSM TM BM 4}
    f  {CFP SP OUTP 8}
    g  {CFM SM OUTM 8}
}

# dummies, each shorted to one net so that LVS drops it
#   name     kind      W per finger  L   fingers  net
set dummies {
    DIN      pfet_lvt  5     0.35  1   TAIL
    DSNK     nfet      5     1     1   VSS
    DCN      nfet      3.5   0.17  1   VSS
    DCP      pfet      5     0.5   1   VDD
    DTOP     pfet      5     1     1   VDD
}

# cap array from the top, with unit groups s t f g as above and d a dummy unit
# Rows 2 to 5 are point-symmetric about the array's centre, so every group has its centroid there.
# The CAL units are too small for the grid and sit with the CMFB capacitors in their own row.
set cap_array {
    dddddddd
    dfgstfgd
    dgftsgfd
    dfgstfgd
    dgftsgfd
    dddddddd
}

# rows from the bottom, with pieces as NAME.INDEX and dummies by name
# P halves sit left and M halves right, mirrored about the centre line
set rows {
    {nmos  VSS  {XSINNA XSINNB XSININ XSCMNA XSCMNB XSCMIN XENBN XRSTBN XCALBN XGPNA XGPNB XGPIN XGMNA XGMNB XGMIN}}
    {pmos  VDD  {XSINPA XSINPB XSINIP XSCMPA XSCMPB XSCMIP XENBP XRSTBP XCALBP XGPPA XGPPB XGPIP XGMPA XGMPB XGMIP}}
    {nmos  VSS  {SINPN SCMPN SDPPN SDMPN SCALRN SCALVN SCAL2N SDMMN SDPMN SCMMN SINMN}}
    {pmos  VDD  {SINPP SCMPP SDPPP SDMPP SCALRP SCALVP SCAL2P SRSTOP SDMMP SDPMP SCMMP SINMP}}
    {nmos  VSS  {SROPN SRCPN SRVPN SRBPN SRSTON SRBMN SRVMN SRCMN SROMN}}
    {pmos  VDD  {SROPP SRCPP SRVPP SRBPP MCMOFF SRBMP SRVMP SRCMP SROMP}}
    {caps  -    {CRP CCP CCALP CCALM CCM CRM}}
    {nmos  VSS  {DSNK MSNKP.0 MSNKM.0 MSNKM.1 MSNKP.1 DSNK DCN MCNP.0 MCNM.0 MCNM.1 MCNP.1 DCN}}
    {pmos  VDD  {MTAIL.0 DCP MCPP.0 MCPM.0 MCPM.1 MCPP.1 DCP MTAIL.1 DTOP MTOPP.0 MTOPM.0 MTOPM.1 MTOPP.1 DTOP}}
    {pmos  TAIL {DIN MINP.0 MINM.0 MINM.1 MINP.1 DIN}}
    {nmos  VSS  {STVP STSP SPDP SRSTS SPDM STSM STVM}}
    {array -    {}}
}

# P and M nets in pairs, nearest the core first, for mirrored spines and tracks
set pairs {
    OUTP OUTM  SP SM  TP TM  BP BM  FP FM  UP UM  RAP RAM  RBP RBM  VINP VINM  GP GM  GPB GMB
    XGPX XGMX  DP DM  VREFP VREFN
}
set ports {VINP VINM VCM VCMI VREFP VREFN OUTP OUTM P1 P1B P1E P1EB P2 P2B P2E P2EB DP DM CAL RST EN
    VBN VBNC VBP VBPC VDD VSS}
set probes {SP SM CMC}

# common-mode control node, kept equally far from OUTP and OUTM
set centred {CMC}

# summing nodes, each run between VSS tracks and spines
set shielded {SP SM}

source layout/draw.tcl
draw_cell gleak_integ1
quit -noprompt
