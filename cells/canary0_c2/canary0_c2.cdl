* canary0_c2: hold-0 canary, category 2 (issue 7 item 6; issue 9 bank canary_bank0). A copy of
* cells/ret_msff/ret_msff.cdl with ONLY I1 changed: XI1N w=0.44 -> 1.00, XI1P w=0.42 (unchanged),
* I1 P/N 0.95 -> 0.42 (the reference paper, section IV-A: the hold-0 bank lowers I1's P/N). It
* fails to hold 0 (D opposite = 1, CK at the hold level) at a higher supply than ret_msff at every
* PVT point; sizes chosen by reports/canary_sizing.md. Layout: ret_msff's generator reading this
* CDL (cells/canary0_c2/canary0_c2_lay.tcl). Every other line below is ret_msff's.
* ret_msff: master-slave flip-flop of the reference paper (shared/refs 000, Fig. 4), re-sized for SKY130.
* Positive edge. CK low: T1 and T4 on (master follows D, slave holds);
* CK high (the hold level): T1 and T4 off, T2 and T3 on; I1 and I3 (through T2) hold the state,
* T3 passes it to the slave, I2 drives Q. Q = D captured (non-inverting).
*   T1: D  <-> N1   on at CK=0 (n gate CKN, p gate CKP)
*   I1: N1 -> N2    master forward inverter (the canary categories weaken it)
*   I3: N2 -> N5    master keeper, closed through T2
*   T2: N5 <-> N1   on at CK=1 (n gate CKP, p gate CKN)
*   T3: N2 <-> N3   on at CK=1
*   I2: N3 -> Q     slave forward inverter = output stage
*   I4: Q  -> N4    slave keeper, closed through T4
*   T4: N4 <-> N3   on at CK=0
*   IC0: CK -> CKN, IC1: CKN -> CKP   local clock inverters
* Supplies: VPWR is the retention supply (VRET): the whole cell, clock inverters included, runs
* from it, as the paper's MSFF does; VGND ground; VPB n-well body (tie to VPWR); VNB p-well body.
* Devices: nfet_01v8 and pfet_01v8_hvt; w and l in um.
.SUBCKT canary0_c2 CK D Q VGND VNB VPB VPWR
XIC0N CKN CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIC0P CKN CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XIC1N CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIC1P CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XT1N D CKN N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P D CKP N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI1N N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XI1P N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI3N N5 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3P N5 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT2N N5 CKP N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2P N5 CKN N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT3N N2 CKP N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT3P N2 CKN N3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI2N Q N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XI2P Q N3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XI4N N4 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4P N4 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT4N N4 CKN N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4P N4 CKP N3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS canary0_c2
