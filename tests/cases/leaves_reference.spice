* first-cut leaf cells of huerta-pa (reference for the xschem schematics)

.subckt pa_cell_b INP INN OUTP OUTN VG2 VSS
* input pair: 640 um a side in 8 copies, so the kit model's fixed 35 ohm gate resistance (rgo) is divided by 8; about 7 mA a side at VPOL
XMI1 XP INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=8
XMI2 XN INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=8
* cascodes: same size as the input devices, to keep the knee low at 75 mA peak
XMC1 OUTP G2P XP VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=8
XMC2 OUTN G2N XN VSS sg13_hv_nmos w=80u l=0.45u ng=8 m=8
* cascode gate network: 2.6 kohm from VG2, 3 pF to VSS sets the gate following near 15 % of the drain swing
XR1 VG2 G2P VSS rppd w=1u l=10u
XR2 VG2 G2N VSS rppd w=1u l=10u
XC1 G2P VSS cap_cmim w=45u l=45u
XC2 G2N VSS cap_cmim w=45u l=45u
* estimated wire loads
XCW1 OUTP VSS cparasitic C=40f
XCW2 OUTN VSS cparasitic C=40f
XCW3 INP VSS cparasitic C=30f
XCW4 INN VSS cparasitic C=30f
.ends

.subckt pa_cell_a INP INN OUTP OUTN SELA VG2 VSS
* AC coupling from the shared gates: 1.35 pF against about 0.4 pF of gate
XCI1 INP GP cap_cmim w=30u l=30u
XCI2 INN GN cap_cmim w=30u l=30u
* SelA bias feed: 10 kohm keeps the coupling loss small at 2.45 GHz
XRB1 SELA GP VSS rppd w=0.5u l=20u
XRB2 SELA GN VSS rppd w=0.5u l=20u
* input pair: a quarter of cell B, in 4 copies for the gate resistance
XMI1 XP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=4
XMI2 XN GN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=4
XMC1 OUTP G2P XP VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=4
XMC2 OUTN G2N XN VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=4
* cascode gate network, same as cell B
XR1 VG2 G2P VSS rppd w=1u l=10u
XR2 VG2 G2N VSS rppd w=1u l=10u
XC1 G2P VSS cap_cmim w=45u l=45u
XC2 G2N VSS cap_cmim w=45u l=45u
* estimated wire loads
XCW1 GP VSS cparasitic C=20f
XCW2 GN VSS cparasitic C=20f
XCW3 SELA VSS cparasitic C=20f
.ends

.subckt pa_feedback INP INN OUTP OUTN VSS
* 2.6 kohm shunt feedback sets the input resistance near 200 ohm differential
XR1 OUTP FP VSS rppd w=2u l=20u
XC1 FP INP cap_cmim w=20u l=20u
XR2 OUTN FN VSS rppd w=2u l=20u
XC2 FN INN cap_cmim w=20u l=20u
.ends

.subckt pa_adaptive_bias INP INN V1 V2 VB0 SELA VDD VSS
* detector coupling, 0.22 pF against about 25 fF of M1 gate
XCD1 INP DP cap_cmim w=12u l=12u
XCD2 INN DN cap_cmim w=12u l=12u
XRD1 V1 DP VSS rppd w=0.5u l=20u
XRD2 V1 DN VSS rppd w=0.5u l=20u
* detector M1: 1 uA a side at rest, mirrored from the V1 tap
XM1A G2 DP VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XM1B G2 DN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
* pull-up and envelope filter: 21 kohm and 0.34 pF, about 7 ns
XRPU VDD G2 VSS rppd w=0.5u l=40u
XCENV G2 VSS cap_cmim w=15u l=15u
* M2 in its own well at V2; wide because its gate has only V2 less one threshold of headroom
XM2 SELA G2 V2 V2 sg13_hv_pmos w=80u l=0.45u ng=8
* SelA return to VB0, 52 kohm
XRRET SELA VB0 VSS rppd w=0.5u l=100u
* discharge device M3, bulk tied to drain so its source junction clamps SelA
XM3 VB0 VB0 SELA VB0 sg13_hv_pmos w=2u l=1u ng=1
* estimated wire loads
XCW1 SELA VSS cparasitic C=20f
XCW2 G2 VSS cparasitic C=10f
.ends

.subckt pa_bias_divider VDD VSS VPOL V1 V2 VB0
* VPOL: replica of the cell B input device at 1/40 of its width; rppd sets about 0.15 mA
XRP VDD VPOL VSS rppd w=1u l=70u
XMP VPOL VPOL VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2
XCP VPOL VSS cap_cmim w=30u l=30u
* V2: same current density as VPOL, so cell A's full-on bias tracks cell B
XR2 VDD V2 VSS rppd w=1u l=140u
XM2 V2 V2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1
XC2 V2 VSS cap_cmim w=30u l=30u
* V1: 20 uA into 200 um puts the detector gate just under threshold
XR1 VDD V1 VSS rppd w=0.5u l=230u
XM1 V1 V1 VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
XC1 V1 VSS cap_cmim w=20u l=20u
* VB0: 20 uA into 100 um keeps cell A in class C at rest
XRB VDD VB0 VSS rppd w=0.5u l=230u
XMB VB0 VB0 VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XCB VB0 VSS cap_cmim w=30u l=30u
.ends
