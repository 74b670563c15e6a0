* Golden netlists of the leaf cells, written by 'make golden' after a deliberate change of
* the schematics. tests/test_netlist.py compares every build with it.

.subckt pa_adaptive_bias INP INN V1 V2 VB0 SELA VSS
XCD1 INP DP cap_cmim w=4u l=4u m=1
XCD2 INN DN cap_cmim w=4u l=4u m=1
XRD1 V1 DP VSS rppd w=0.5u l=20u m=1 b=0
XRD2 V1 DN VSS rppd w=0.5u l=20u m=1 b=0
XM1A1 G2 DP VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XM1B1 G2 DN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XM1A2 G2 DP VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XM1B2 G2 DN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XRPU V2 G2 VSS rppd w=0.5u l=10u m=1 b=0
XCENV G2 VSS cap_cmim w=10u l=10u m=1
XM2 SELA G2 V2 V2 sg13_hv_pmos w=500u l=0.45u ng=50 m=1
XRRET SELA VB0 VSS rppd w=1u l=12.9u m=1 b=0
XM3 VB0 VSS SELA VB0 sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends

.subckt pa_bias_divider VDD VSS VPOL V1 V2 VB0 VG2
XRP VDD VPOL VSS rppd w=1u l=60u m=1 b=0
XMP VPOL VPOL VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 m=1
XCP VPOL VSS cap_cmim w=60u l=60u m=1
XR2 VDD V2R VSS rppd w=0.5u l=45u m=1 b=0
XM2L V2L V2L VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XC2 V2 VSS cap_cmim w=50u l=50u m=1
XR1 VDD V1 VSS rppd w=0.5u l=230u m=1 b=0
XM1 V1 V1 VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20 m=1
XC1 V1 VSS cap_cmim w=20u l=20u m=1
XRB VDD VB0 VSS rppd w=0.5u l=5.8u m=1 b=0
XMB VB0 VB0 VSS VSS sg13_hv_nmos w=4000u l=0.45u ng=400 m=1
XCB VB0 VSS cap_cmim w=30u l=30u m=1
XRG VDD VG2 VSS rppd w=1u l=80u m=1 b=0
XMG1 VG2 VG2 G2A VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XMG2 G2A G2A G2B VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XMG3 G2B G2B G2C VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XMG4 G2C G2C VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XCG VG2 VSS cap_cmim w=30u l=30u m=1
XM2R V2R V2R V2L VSS sg13_hv_nmos w=50u l=0.45u ng=5 m=1
XM2F VDD V2R V2 VSS sg13_hv_nmos w=800u l=0.45u ng=80 m=1
XM2S V2 V2L VSS VSS sg13_hv_nmos w=19.2u l=0.45u ng=2 m=1
XC2R V2R VSS cap_cmim w=10u l=10u m=1
.ends

.subckt pa_cell_a INP INN OUTP OUTN SELA VG2 VSS
XCI1 INP GP cap_cmim w=30u l=30u m=1
XCI2 INN GN cap_cmim w=30u l=30u m=1
XRB1 SELA GP VSS rppd w=0.5u l=6u m=1 b=0
XRB2 SELA GN VSS rppd w=0.5u l=6u m=1 b=0
XR1 VG2 G2P VSS rppd w=1u l=10u m=1 b=0
XR2 VG2 G2N VSS rppd w=1u l=10u m=1 b=0
XC1 G2P VSS cap_cmim w=23.5u l=23.5u m=1
XC2 G2N VSS cap_cmim w=23.5u l=23.5u m=1
XMCP1 OUTP G2P XP1 VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMIP1 XP1 GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMCP2 OUTP G2P XP2 VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMIP2 XP2 GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMCP3 OUTP G2P XP3 VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMIP3 XP3 GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMCP4 OUTP G2P XP4 VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMIP4 XP4 GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMCN1 OUTN G2N XN1 VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMIN1 XN1 GN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMCN2 OUTN G2N XN2 VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMIN2 XN2 GN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMCN3 OUTN G2N XN3 VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMIN3 XN3 GN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMCN4 OUTN G2N XN4 VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMIN4 XN4 GN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
.ends

.subckt pa_cell_b INP INN OUTP OUTN VG2 VSS
XC1 G2P VSS cap_cmim w=23.87u l=23.87u m=1
XC2 G2P VSS cap_cmim w=23.87u l=23.87u m=1
XC3 G2P VSS cap_cmim w=23.87u l=23.87u m=1
XC4 G2P VSS cap_cmim w=23.87u l=23.87u m=1
XC5 G2N VSS cap_cmim w=23.87u l=23.87u m=1
XC6 G2N VSS cap_cmim w=23.87u l=23.87u m=1
XC7 G2N VSS cap_cmim w=23.87u l=23.87u m=1
XC8 G2N VSS cap_cmim w=23.87u l=23.87u m=1
XR1 VG2 G2P VSS rppd w=1u l=10u m=1 b=0
XR2 VG2 G2N VSS rppd w=1u l=10u m=1 b=0
XMCP1 OUTP G2P XP1 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIP1 XP1 INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCP2 OUTP G2P XP2 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIP2 XP2 INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCP3 OUTP G2P XP3 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIP3 XP3 INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCP4 OUTP G2P XP4 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIP4 XP4 INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCP5 OUTP G2P XP5 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIP5 XP5 INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCP6 OUTP G2P XP6 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIP6 XP6 INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCP7 OUTP G2P XP7 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIP7 XP7 INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCP8 OUTP G2P XP8 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIP8 XP8 INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCN1 OUTN G2N XN1 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIN1 XN1 INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCN2 OUTN G2N XN2 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIN2 XN2 INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCN3 OUTN G2N XN3 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIN3 XN3 INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCN4 OUTN G2N XN4 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIN4 XN4 INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCN5 OUTN G2N XN5 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIN5 XN5 INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCN6 OUTN G2N XN6 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIN6 XN6 INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCN7 OUTN G2N XN7 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIN7 XN7 INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMCN8 OUTN G2N XN8 VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
XMIN8 XN8 INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=1
.ends

.subckt pa_feedback INP INN OUTP OUTN VSS
XR1 OUTP FP VSS rppd w=2u l=40u m=1 b=0
XC1 FP INP cap_cmim w=60u l=60u m=1
XR2 OUTN FN VSS rppd w=2u l=40u m=1 b=0
XC2 FN INN cap_cmim w=60u l=60u m=1
XRD OUTP OUTN VSS rppd w=2u l=12u m=1 b=0
.ends
