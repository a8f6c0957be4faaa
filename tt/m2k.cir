* ret transient tt 27 C hold 10 s
.include "/work/h1/p/build/models/tt.spice"
.subckt m2k_c CK D Q VGND VNB VPB VPWR a_218_325.t3 a_131_47.t2
X0 a_1426_47.t3 a_632_386.t5 a_131_47.t0 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 Q.t1 a_1426_47.t5 VPWR.t4 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.39 pd=2.78 as=0.1825 ps=1.51 w=1 l=0.15
X2 D.t1 a_632_93.t5 a_218_325.t2 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 a_218_325.t3 a_632_93.t3 a_392_47.t0 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.2583 ps=2.07 w=0.42 l=0.15
X4 a_632_386.t1 CK.t0 VGND.t2 VNB.t8 sky130_fd_pr__nfet_01v8 ad=0.2394 pd=1.98 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 VPWR.t0 Q.t3 a_1512_47.t2 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.1825 pd=1.51 as=0.1575 ps=1.17 w=0.42 l=0.15
X6 a_1512_47.t0 a_632_93.t4 a_1426_47.t1 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.1575 pd=1.17 as=0.0588 ps=0.7 w=0.42 l=0.15
X7 VPWR.t2 a_632_386.t6 a_632_93.t1 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.0896 pd=0.92 as=0.1824 ps=1.85 w=0.64 l=0.15
X8 D.t0 a_632_386.t4 a_218_325.t0 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X9 a_1512_47.t1 a_632_386.t2 a_1426_47.t2 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.1575 pd=1.17 as=0.0588 ps=0.7 w=0.42 l=0.15
X10 VGND.t1 Q.t2 a_1512_47.t3 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.1357 pd=1.15 as=0.1575 ps=1.17 w=0.42 l=0.15
X11 VPWR.t5 a_218_325.t5 a_131_47.t2 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.1071 pd=0.93 as=0.2079 ps=1.83 w=0.42 l=0.15
X12 a_632_386.t0 CK.t1 VPWR.t1 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.3648 pd=2.42 as=0.0896 ps=0.92 w=0.64 l=0.15
X13 a_1426_47.t0 a_632_93.t2 a_131_47.t3 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X14 Q.t0 a_1426_47.t4 VGND.t3 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.2496 pd=2.06 as=0.1357 ps=1.15 w=0.64 l=0.15
X15 VGND.t5 a_218_325.t4 a_131_47.t1 VNB.t9 sky130_fd_pr__nfet_01v8 ad=0.1097 pd=0.95 as=0.2178 ps=1.87 w=0.44 l=0.15
X16 VGND.t0 a_632_386.t3 a_632_93.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X17 a_218_325.t1 a_632_386.t7 a_392_47.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.252 ps=1.62 w=0.42 l=0.15
X18 a_392_47.t3 a_131_47.t5 VPWR.t3 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.252 pd=1.62 as=0.1071 ps=0.93 w=0.42 l=0.15
X19 a_392_47.t2 a_131_47.t4 VGND.t4 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1097 ps=0.95 w=0.42 l=0.15
R0 CK CK.n0 164.424
C0 CK VNB 0.0277997f
R1 CK.n0 CK.t0 350.789
R2 CK.n0 CK.t1 257.603
C1 CK.n0 VNB 0.000125869f
C2 CK.t0 VNB 0.00307528f
C3 CK.t0 VPB.t8 0.09475f
C4 CK.t1 VNB 0.0188491f
R3 D D.t0 267.166
R4 D D.t1 775.655
C5 D VNB 0.0042918f
C6 D.t0 VNB 0.0041982f
C7 D.t0 VPB.t3 0.01495f
R5 Q Q.n1 45.5534
R6 Q Q.t1 813.826
C8 Q VNB 0.00923441f
R7 Q.n0 Q.t2 222.256
R8 Q.n0 Q.t3 537.163
C9 Q.n0 VNB 0.0409629f
R9 Q.n1 Q.n0 227.294
R10 Q.n1 Q.t0 286.264
C10 Q.t0 VNB 0.0483848f
C11 Q.t1 VNB 0.0482662f
C12 Q.t1 VPB.t1 0.14397f
C13 Q.t2 VNB 0.0327267f
C14 Q.t3 CK 0f
C15 Q.t3 VNB 0.054285f
R11 VGND VGND.n22 0.275448
C16 VGND VNB 0.0459896f
C17 VGND VPB.t0 0.06039f
R12 VGND.n0 VGND.t4 72.8576
R13 VGND.n0 VGND.t5 62.2004
C18 VGND.n0 VNB 0.0375458f
R14 VGND.n1 VGND.n0 207.213
C19 VGND.n1 VNB 0.0399681f
R15 VGND.n10 VGND.n5 9.3005
R16 VGND.n10 VGND.n9 0.147217
C20 VGND.n10 VNB 0.0296796f
C21 VGND.n11 CK.t1 0.01111f
R17 VGND.n11 VGND.n10 0.120292
R18 VGND.n11 VGND.n4 0.120292
C22 VGND.n11 VNB 0.0571183f
R19 VGND.n12 VGND.n11 9.3005
R20 VGND.n12 VGND.n5 34.6358
C23 VGND.n12 VNB 0.0242231f
R21 VGND.n13 VGND.n12 34.6358
R22 VGND.n13 VGND.n4 9.3005
C24 VGND.n13 VNB 0.0242231f
R23 VGND.n14 VGND.n13 34.6358
R24 VGND.n14 VGND.n3 34.6358
C25 VGND.n14 VNB 0.0242231f
R25 VGND.n15 VGND.n14 9.3005
R26 VGND.n15 VGND.n4 0.120292
C26 VGND.n15 VNB 0.0682283f
R27 VGND.n16 VGND.n15 0.120292
R28 VGND.n16 VGND.n3 9.3005
C27 VGND.n16 VNB 0.0682283f
R29 VGND.n17 VGND.n16 0.120292
R30 VGND.n17 VGND.n2 0.120292
C28 VGND.n17 VNB 0.0682283f
R31 VGND.n18 VGND.n17 9.3005
R32 VGND.n18 VGND.n3 34.6358
C29 VGND.n18 VNB 0.0242231f
R33 VGND.n19 VGND.n18 34.6358
R34 VGND.n19 VGND.n2 9.3005
C30 VGND.n19 VNB 0.0242231f
C31 VGND.n2 VNB 0.0682283f
R35 VGND.n20 VGND.n1 4.14168
R36 VGND.n20 VGND.n19 34.6358
C32 VGND.n20 VNB 0.0135044f
R37 VGND.n21 VGND.n2 0.120292
R38 VGND.n21 VGND.n20 9.3005
C33 VGND.n21 VNB 0.0412766f
R39 VGND.n22 VGND.n1 38.098
R40 VGND.n22 VGND.n21 0.146169
C34 VGND.n22 VNB 0.0580675f
C35 VGND.n3 VNB 0.0242231f
C36 VGND.n4 VNB 0.0682283f
C37 VGND.n5 VNB 0.0215989f
R41 VGND.n6 VGND.t0 40.0005
R42 VGND.n6 VGND.t2 40.0005
C38 VGND.n6 VNB 0.0236175f
R43 VGND.n7 VGND.n5 27.4829
R44 VGND.n7 VGND.n6 234.319
C39 VGND.n7 VNB 0.0599521f
R45 VGND.n8 VGND.t1 72.8576
R46 VGND.n8 VGND.t3 60.0898
C40 VGND.n8 VNB 0.0433997f
C41 VGND.n9 D 0.01627f
C42 VGND.n9 Q.n0 0.09896f
R47 VGND.n9 VGND.n7 14.754
R48 VGND.n9 VGND.n8 220.439
C43 VGND.n9 VNB 0.0639979f
C44 VGND.n9 VPWR.n9 0.15235f
C45 VGND.n9 a_131_47.n0 0.2902f
C46 VGND.n9 a_632_386.t7 0.10522f
C47 VGND.t0 VNB 0.00906347f
C48 VGND.t1 VNB 0.0165322f
C49 VGND.t2 VNB 0.00906347f
C50 VGND.t3 VNB 0.0304807f
C51 VGND.t4 VNB 0.0165322f
C52 VGND.t5 VNB 0.015422f
R49 VNB VNB.t9 1849.28
R50 VNB.t0 VNB.t8 1096.81
R51 VNB.t1 VNB.t3 1096.81
R52 VNB.t3 VNB.t7 2295.65
R53 VNB.t4 VNB.t0 3354.2
R54 VNB.t5 VNB.t4 1096.81
R55 VNB.t6 VNB.t5 3443.48
R56 VNB.t7 VNB.t2 1683.48
R57 VNB.t8 VNB.t1 4195.94
R58 VNB.t9 VNB.t6 1683.48
C53 VPB VNB 0.114757f
R59 VPB VPB.t8 327.197
C54 VPB.t0 VNB 0.266303f
R60 VPB.t0 VPB.t5 406.176
C55 VPB.t1 VNB 0.293675f
R61 VPB.t1 VPB.t2 194.062
C56 VPB.t2 VNB 0.300536f
R62 VPB.t2 VPB.t3 593.468
C57 VPB.t3 VNB 0.289706f
R63 VPB.t3 VPB.t6 194.062
C58 VPB.t4 VNB 0.287286f
R64 VPB.t4 VPB.t1 609.264
C59 VPB.t5 VNB 0.286084f
R65 VPB.t5 VPB.t7 297.863
C60 VPB.t6 VNB 0.140309f
R66 VPB.t6 VPB.t9 742.399
C61 VPB.t7 VNB 0.0330706f
C62 VPB.t8 VNB 0.246325f
R67 VPB.t8 VPB.t4 297.863
C63 VPB.t9 VNB 0.278049f
R68 VPB.t9 VPB.t0 194.062
C64 VPWR VNB 0.0179173f
R69 VPWR VPWR.n22 0.275448
C65 VPWR.n0 VNB 0.0322323f
R70 VPWR.n0 VPWR.t3 119.608
R71 VPWR.n0 VPWR.t5 119.608
C66 VPWR.n1 VNB 0.0395427f
R72 VPWR.n1 VPWR.n0 607.212
C67 VPWR.n10 Q.t0 0.07192f
C68 VPWR.n10 VNB 0.00816222f
R73 VPWR.n10 VPWR.n5 9.3005
R74 VPWR.n10 VPWR.n9 0.147217
C69 VPWR.n11 VNB 0.00311526f
R75 VPWR.n11 VPWR.n10 0.120292
R76 VPWR.n11 VPWR.n4 0.120292
C70 VPWR.n12 VNB 0.0230943f
R77 VPWR.n12 VPWR.n11 9.3005
R78 VPWR.n12 VPWR.n5 34.6358
C71 VPWR.n13 VNB 0.0230943f
R79 VPWR.n13 VPWR.n12 34.6358
R80 VPWR.n13 VPWR.n4 9.3005
C72 VPWR.n14 VNB 0.0230943f
R81 VPWR.n14 VPWR.n13 34.6358
R82 VPWR.n14 VPWR.n3 34.6358
C73 VPWR.n15 CK 0.02661f
C74 VPWR.n15 VNB 0.0386853f
R83 VPWR.n15 VPWR.n14 9.3005
R84 VPWR.n15 VPWR.n4 0.120292
C75 VPWR.n16 D 0.02601f
C76 VPWR.n16 VNB 0.0392853f
R85 VPWR.n16 VPWR.n15 0.120292
R86 VPWR.n16 VPWR.n3 9.3005
C77 VPWR.n17 VNB 0.0652953f
R87 VPWR.n17 VPWR.n16 0.120292
R88 VPWR.n17 VPWR.n2 0.120292
C78 VPWR.n18 VNB 0.0230943f
R89 VPWR.n18 VPWR.n17 9.3005
R90 VPWR.n18 VPWR.n3 34.6358
C79 VPWR.n19 VNB 0.0230943f
R91 VPWR.n19 VPWR.n18 34.6358
R92 VPWR.n19 VPWR.n2 9.3005
C80 VPWR.n2 VNB 0.0652953f
C81 VPWR.n20 VNB 0.0129427f
R93 VPWR.n20 VPWR.n1 4.14168
R94 VPWR.n20 VPWR.n19 34.6358
C82 VPWR.n21 VNB 0.00792691f
R95 VPWR.n21 VPWR.n2 0.120292
R96 VPWR.n21 VPWR.n20 9.3005
C83 VPWR.n22 VNB 0.0479076f
R97 VPWR.n22 VPWR.n1 38.098
R98 VPWR.n22 VPWR.n21 0.146169
C84 VPWR.n22 a_131_47.n0 0.09531f
C85 VPWR.n3 VNB 0.0230943f
C86 VPWR.n4 VNB 0.0652953f
C87 VPWR.n5 VNB 0.0207682f
C88 VPWR.n6 VNB 0.0270817f
R99 VPWR.n6 VPWR.t1 43.0943
R100 VPWR.n6 VPWR.t2 43.0943
C89 VPWR.n7 VNB 0.0438625f
R101 VPWR.n7 VPWR.n5 27.4829
R102 VPWR.n7 VPWR.n6 607.212
C90 VPWR.n8 VNB 0.0408718f
R103 VPWR.n8 VPWR.t0 119.608
R104 VPWR.n8 VPWR.t4 84.2415
C91 VPWR.n9 VNB 0.0130034f
C92 VPWR.n9 VPB.t6 0.36925f
R105 VPWR.n9 VPWR.n7 14.754
R106 VPWR.n9 VPWR.n8 620.438
C93 VPWR.n9 a_632_386.n1 0.11295f
C94 VPWR.t0 VNB 0.0158337f
C95 VPWR.t1 VNB 0.0132418f
C96 VPWR.t2 VNB 0.0132418f
C97 VPWR.t3 VNB 0.0158337f
C98 VPWR.t4 VNB 0.0534989f
C99 VPWR.t5 VNB 0.0158337f
C100 a_131_47.n0 VNB 0.0714018f
C101 a_131_47.n0 VPB.t9 0.23151f
R107 a_131_47.n0 a_131_47.n3 1779.82
R108 a_131_47.n0 a_131_47.t3 225
C102 a_131_47.n1 VNB 0.0793138f
R109 a_131_47.n1 a_131_47.n2 233.695
R110 a_131_47.n1 a_131_47.t5 460.043
C103 a_131_47.n2 VNB 0.0664403f
R111 a_131_47.n2 a_131_47.t1 350.103
R112 a_131_47.n2 a_131_47.t2 856.462
C104 a_131_47.n3 VNB 0.0458473f
R113 a_131_47.n3 a_131_47.n1 159.596
R114 a_131_47.n3 a_131_47.t4 91.5805
C105 a_131_47.n3 a_632_386.n5 0.13796f
C106 a_131_47.t0 VNB 0.119964f
R115 a_131_47.t0 a_131_47.n0 840.409
C107 a_131_47.t1 D 0.00251f
C108 a_131_47.t1 Q.t3 0f
C109 a_131_47.t1 VNB 0.14129f
C110 a_131_47.t2 CK.t1 0.01742f
C111 a_131_47.t2 VNB 0.126537f
C112 a_131_47.t3 VNB 0.0743307f
C113 a_131_47.t4 VNB 0.023836f
C114 a_131_47.t5 VNB 0.0862487f
C115 a_1426_47.n0 VGND.n10 0.05389f
C116 a_1426_47.n0 VNB 0.0111714f
R116 a_1426_47.n0 a_1426_47.n2 268.2
R117 a_1426_47.n0 a_1426_47.t2 40.0005
C117 a_1426_47.n1 VNB 0.0108641f
R118 a_1426_47.n1 a_1426_47.t1 65.6672
R119 a_1426_47.n1 a_1426_47.t3 65.6672
C118 a_1426_47.n1 a_632_386.n1 0.04065f
C119 a_1426_47.n2 Q.n1 0.20848f
C120 a_1426_47.n2 VNB 0.01107f
C121 a_1426_47.n2 a_131_47.n3 0.18471f
R120 a_1426_47.n2 a_1426_47.n1 678.741
R121 a_1426_47.n2 a_1426_47.n3 285.647
C122 a_1426_47.n2 a_632_93.t0 0.04324f
C123 a_1426_47.n3 CK 0f
C124 a_1426_47.n3 VNB 0.0353428f
R122 a_1426_47.n3 a_1426_47.t4 321.87
R123 a_1426_47.n3 a_1426_47.t5 309.017
C125 a_1426_47.n3 a_1512_47.n1 0.14547f
C126 a_1426_47.t0 VNB 0.0162759f
R124 a_1426_47.t0 a_1426_47.n0 40.0005
C127 a_1426_47.t1 VNB 0.0162759f
C128 a_1426_47.t2 VNB 0.0162759f
C129 a_1426_47.t3 VNB 0.0162759f
C130 a_1426_47.t4 VNB 0.00274825f
C131 a_1426_47.t4 VPWR.n21 0.07066f
C132 a_1426_47.t5 VPB.t2 0.12889f
C133 a_1512_47.n0 CK 0f
C134 a_1512_47.n0 Q 0.13206f
C135 a_1512_47.n0 VNB 0.0192312f
C136 a_1512_47.n0 VPWR.n9 0.07546f
C137 a_1512_47.n0 a_131_47.t1 0f
R125 a_1512_47.n0 a_1512_47.n1 1568.65
R126 a_1512_47.n0 a_1512_47.t2 286.12
C138 a_1512_47.n1 VGND.n9 0.06662f
C139 a_1512_47.n1 VNB 0.00744621f
C140 a_1512_47.n1 VPB.t5 0.09814f
R127 a_1512_47.n1 a_1512_47.t1 40.0005
R128 a_1512_47.n1 a_1512_47.t3 174.286
C141 a_1512_47.t0 VNB 0.0156032f
R129 a_1512_47.t0 a_1512_47.n0 65.6672
C142 a_1512_47.t1 VNB 0.0156032f
C143 a_1512_47.t2 VNB 0.00501311f
C144 a_1512_47.t2 a_632_93.n1 0.0629f
C145 a_1512_47.t3 VNB 0.0157531f
C146 a_1512_47.t3 a_632_386.t1 0.05216f
C147 a_218_325.n0 VNB 0.0199542f
R130 a_218_325.n0 a_218_325.n2 257.659
R131 a_218_325.n0 a_218_325.t3 40.0005
C148 a_218_325.n0 a_632_386.n4 0.03801f
C149 a_218_325.n1 VNB 0.0118491f
R132 a_218_325.n1 a_218_325.t1 65.6672
R133 a_218_325.n1 a_218_325.t2 65.6672
C150 a_218_325.n2 D.t1 0.16513f
C151 a_218_325.n2 a_131_47.n2 0.24029f
R134 a_218_325.n2 a_218_325.n1 666.694
R135 a_218_325.n2 a_218_325.n3 319.529
C152 a_218_325.n3 VNB 0.0365029f
C153 a_218_325.n3 VPB.t4 0.20789f
R136 a_218_325.n3 a_218_325.t4 405.416
R137 a_218_325.n3 a_218_325.t5 350.789
C154 a_218_325.t0 VNB 0.0151283f
R138 a_218_325.t0 a_218_325.n0 40.0005
C155 a_218_325.t1 VNB 0.0151283f
C156 a_218_325.t2 VNB 0.0151283f
C157 a_218_325.t3 VNB 0.0151283f
C158 a_218_325.t4 VPWR 0.08393f
C159 a_218_325.t5 VGND.n21 0.04088f
C160 a_218_325.t5 VNB 0.0207607f
C161 a_392_47.n0 VNB 0.00829351f
C162 a_392_47.n0 VPB.t3 0.12477f
R139 a_392_47.n0 a_392_47.t1 161.821
R140 a_392_47.n0 a_392_47.t3 401.036
C163 a_392_47.n0 a_632_93.t2 0.04569f
C164 a_392_47.n1 VGND.n9 0.11071f
C165 a_392_47.n1 VNB 0.0211029f
C166 a_392_47.n1 a_218_325.n2 0.15552f
R141 a_392_47.n1 a_392_47.n0 1251.32
R142 a_392_47.n1 a_392_47.t2 295.024
C167 a_392_47.t0 a_131_47.n1 0.09632f
R143 a_392_47.t0 a_392_47.n1 283.572
C168 a_392_47.t1 D 0f
C169 a_392_47.t1 VNB 0.0264191f
C170 a_392_47.t2 VNB 0.00891495f
C171 a_392_47.t2 a_632_386.t2 0.04673f
C172 a_392_47.t3 VNB 0.0124396f
C173 a_392_47.t3 VPWR.n11 0.06218f
C174 a_632_386.n0 CK.n0 0.20966f
C175 a_632_386.n0 VNB 0.0258736f
R144 a_632_386.n0 a_632_386.n1 158.249
R145 a_632_386.n0 a_632_386.n3 222.024
C176 a_632_386.n1 VNB 0.036279f
R146 a_632_386.n1 a_632_386.n2 233.502
R147 a_632_386.n1 a_632_386.t2 721.394
R148 a_632_386.n2 a_632_386.t0 928.706
R149 a_632_386.n2 a_632_386.t5 554.301
C177 a_632_386.n3 VNB 0.0261728f
R150 a_632_386.n3 a_632_386.n4 28.691
R151 a_632_386.n3 a_632_386.n5 190.506
C178 a_632_386.n4 VNB 0.0337734f
R152 a_632_386.n4 a_632_386.t3 108.794
R153 a_632_386.n4 a_632_386.t4 470.753
C179 a_632_386.n5 D.t0 0.02578f
C180 a_632_386.n5 VNB 0.0360231f
R154 a_632_386.n5 a_632_386.t6 245.821
R155 a_632_386.n5 a_632_386.t7 841.894
C181 a_632_386.t0 VPB.t7 0.5258f
C182 a_632_386.t1 VNB 0.039276f
R156 a_632_386.t1 a_632_386.n0 341.44
C183 a_632_386.t2 VNB 0.0399569f
C184 a_632_386.t3 VNB 0.0114771f
C185 a_632_386.t4 VNB 0.0394709f
C186 a_632_386.t5 Q.t3 0.00583f
C187 a_632_386.t5 VNB 0.0423732f
C188 a_632_386.t6 VNB 0.0258763f
C189 a_632_386.t7 VNB 0.0274077f
C190 a_632_93.n0 CK.t1 0.04551f
C191 a_632_93.n0 D 0.19621f
C192 a_632_93.n0 VNB 0.0433522f
R157 a_632_93.n0 a_632_93.t1 693.885
R158 a_632_93.n0 a_632_93.t5 478.69
C193 a_632_93.n1 VNB 0.0370958f
C194 a_632_93.n1 VPB 0.40302f
R159 a_632_93.n1 a_632_93.n0 50.3563
R160 a_632_93.n1 a_632_93.n2 152.011
R161 a_632_93.n1 a_632_93.t3 697.197
C195 a_632_93.n2 a_632_386.n2 0.85516f
R162 a_632_93.n2 a_632_93.t2 501.281
R163 a_632_93.n2 a_632_93.t4 835.37
C196 a_632_93.t0 VNB 0.039657f
R164 a_632_93.t0 a_632_93.n1 310.836
C197 a_632_93.t1 VGND.n22 0.09151f
C198 a_632_93.t1 VNB 0.0328034f
C199 a_632_93.t2 Q.t3 0.00906f
C200 a_632_93.t2 VNB 0.0400446f
C201 a_632_93.t3 VNB 0.00967424f
C202 a_632_93.t3 VPWR.n9 0.14759f
C203 a_632_93.t4 VNB 0.0117913f
C204 a_632_93.t4 a_131_47.n2 0.16999f
C205 a_632_93.t5 VNB 0.0422815f
C206 a_632_93.t5 a_218_325.n1 0.03764f
.ends m2k_c

.temp 27
.option gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-4 vntol=1e-7 itl1=500 itl2=500 itl4=100
VP1 vp1 0 PWL(0 1.8 2e-08 1.8 2.2e-07 1.77016 4.2e-07 1.74032 6.2e-07 1.71048 8.2e-07 1.68064 1.02e-06 1.6508 1.22e-06 1.62096 1.42e-06 1.59112 1.62e-06 1.56128 1.82e-06 1.53144 2.02e-06 1.5016 2.22e-06 1.47176 2.42e-06 1.44192 2.62e-06 1.41208 2.82e-06 1.38224 3.02e-06 1.3524 3.22e-06 1.32256 3.42e-06 1.29272 3.62e-06 1.26288 3.82e-06 1.23304 4.02e-06 1.2032 4.22e-06 1.17336 4.42e-06 1.14352 4.62e-06 1.11368 4.82e-06 1.08384 5.02e-06 1.054 5.22e-06 1.02416 5.42e-06 0.99432 5.62e-06 0.96448 5.82e-06 0.93464 6.02e-06 0.9048 6.22e-06 0.87496 6.42e-06 0.84512 6.62e-06 0.81528 6.82e-06 0.78544 7.02e-06 0.7556 7.22e-06 0.72576 7.42e-06 0.69592 7.62e-06 0.66608 7.82e-06 0.63624 8.02e-06 0.6064 8.22e-06 0.57656 8.42e-06 0.54672 8.62e-06 0.51688 8.82e-06 0.48704 9.02e-06 0.4572 9.22e-06 0.42736 9.42e-06 0.39752 9.62e-06 0.36768 9.82e-06 0.33784 1.002e-05 0.308 0.04001002 0.304 0.08001002 0.3 0.12001002 0.296 0.16001002 0.292 0.20001002 0.288 0.24001002 0.284 0.28001002 0.28 0.32001002 0.276 0.36001002 0.272 0.40001002 0.268 0.44001002 0.264 0.48001002 0.26 0.52001002 0.256 0.56001002 0.252 0.60001002 0.248 0.64001002 0.244 0.68001002 0.24 0.72001002 0.236 0.76001002 0.232 0.80001002 0.228 0.84001002 0.224 0.88001002 0.22 0.92001002 0.216 0.96001002 0.212 1.00001002 0.208 1.04001002 0.204 1.08001002 0.2 1.12001002 0.196 1.16001002 0.192 1.20001002 0.188 1.24001002 0.184 1.28001002 0.18 1.32001002 0.176 1.36001002 0.172 1.40001002 0.168 1.44001002 0.164 1.48001002 0.16 1.52001002 0.156 1.56001002 0.152 1.60001002 0.148 1.64001002 0.144 1.68001002 0.14 1.72001002 0.136 1.76001002 0.132 1.80001002 0.128 1.84001002 0.124 1.88001002 0.12 1.92001002 0.116 1.96001002 0.112 2.00001002 0.108 12.00001002 0.108 12.04001002 0.112 12.08001002 0.116 12.12001002 0.12 12.16001002 0.124 12.20001002 0.128 12.24001002 0.132 12.28001002 0.136 12.32001002 0.14 12.36001002 0.144 12.40001002 0.148 12.44001002 0.152 12.48001002 0.156 12.52001002 0.16 12.56001002 0.164 12.60001002 0.168 12.64001002 0.172 12.68001002 0.176 12.72001002 0.18 12.76001002 0.184 12.80001002 0.188 12.84001002 0.192 12.88001002 0.196 12.92001002 0.2 12.96001002 0.204 13.00001002 0.208 13.04001002 0.212 13.08001002 0.216 13.12001002 0.22 13.16001002 0.224 13.20001002 0.228 13.24001002 0.232 13.28001002 0.236 13.32001002 0.24 13.36001002 0.244 13.40001002 0.248 13.44001002 0.252 13.48001002 0.256 13.52001002 0.26 13.56001002 0.264 13.60001002 0.268 13.64001002 0.272 13.68001002 0.276 13.72001002 0.28 13.76001002 0.284 13.80001002 0.288 13.84001002 0.292 13.88001002 0.296 13.92001002 0.3 13.96001002 0.304 14.00001002 0.308 14.00001022 0.33784 14.00001042 0.36768 14.00001062 0.39752 14.00001082 0.42736 14.00001102 0.4572 14.00001122 0.48704 14.00001142 0.51688 14.00001162 0.54672 14.00001182 0.57656 14.00001202 0.6064 14.00001222 0.63624 14.00001242 0.66608 14.00001262 0.69592 14.00001282 0.72576 14.00001302 0.7556 14.00001322 0.78544 14.00001342 0.81528 14.00001362 0.84512 14.00001382 0.87496 14.00001402 0.9048 14.00001422 0.93464 14.00001442 0.96448 14.00001462 0.99432 14.00001482 1.02416 14.00001502 1.054 14.00001522 1.08384 14.00001542 1.11368 14.00001562 1.14352 14.00001582 1.17336 14.00001602 1.2032 14.00001622 1.23304 14.00001642 1.26288 14.00001662 1.29272 14.00001682 1.32256 14.00001702 1.3524 14.00001722 1.38224 14.00001742 1.41208 14.00001762 1.44192 14.00001782 1.47176 14.00001802 1.5016 14.00001822 1.53144 14.00001842 1.56128 14.00001862 1.59112 14.00001882 1.62096 14.00001902 1.6508 14.00001922 1.68064 14.00001942 1.71048 14.00001962 1.74032 14.00001982 1.77016 14.00002002 1.8 14.00002102 1.8)
VC1 ck1 0 PWL(0 0 5e-09 0 6e-09 1.8 2e-08 1.8 2.2e-07 1.77016 4.2e-07 1.74032 6.2e-07 1.71048 8.2e-07 1.68064 1.02e-06 1.6508 1.22e-06 1.62096 1.42e-06 1.59112 1.62e-06 1.56128 1.82e-06 1.53144 2.02e-06 1.5016 2.22e-06 1.47176 2.42e-06 1.44192 2.62e-06 1.41208 2.82e-06 1.38224 3.02e-06 1.3524 3.22e-06 1.32256 3.42e-06 1.29272 3.62e-06 1.26288 3.82e-06 1.23304 4.02e-06 1.2032 4.22e-06 1.17336 4.42e-06 1.14352 4.62e-06 1.11368 4.82e-06 1.08384 5.02e-06 1.054 5.22e-06 1.02416 5.42e-06 0.99432 5.62e-06 0.96448 5.82e-06 0.93464 6.02e-06 0.9048 6.22e-06 0.87496 6.42e-06 0.84512 6.62e-06 0.81528 6.82e-06 0.78544 7.02e-06 0.7556 7.22e-06 0.72576 7.42e-06 0.69592 7.62e-06 0.66608 7.82e-06 0.63624 8.02e-06 0.6064 8.22e-06 0.57656 8.42e-06 0.54672 8.62e-06 0.51688 8.82e-06 0.48704 9.02e-06 0.4572 9.22e-06 0.42736 9.42e-06 0.39752 9.62e-06 0.36768 9.82e-06 0.33784 1.002e-05 0.308 0.04001002 0.304 0.08001002 0.3 0.12001002 0.296 0.16001002 0.292 0.20001002 0.288 0.24001002 0.284 0.28001002 0.28 0.32001002 0.276 0.36001002 0.272 0.40001002 0.268 0.44001002 0.264 0.48001002 0.26 0.52001002 0.256 0.56001002 0.252 0.60001002 0.248 0.64001002 0.244 0.68001002 0.24 0.72001002 0.236 0.76001002 0.232 0.80001002 0.228 0.84001002 0.224 0.88001002 0.22 0.92001002 0.216 0.96001002 0.212 1.00001002 0.208 1.04001002 0.204 1.08001002 0.2 1.12001002 0.196 1.16001002 0.192 1.20001002 0.188 1.24001002 0.184 1.28001002 0.18 1.32001002 0.176 1.36001002 0.172 1.40001002 0.168 1.44001002 0.164 1.48001002 0.16 1.52001002 0.156 1.56001002 0.152 1.60001002 0.148 1.64001002 0.144 1.68001002 0.14 1.72001002 0.136 1.76001002 0.132 1.80001002 0.128 1.84001002 0.124 1.88001002 0.12 1.92001002 0.116 1.96001002 0.112 2.00001002 0.108 12.00001002 0.108 12.04001002 0.112 12.08001002 0.116 12.12001002 0.12 12.16001002 0.124 12.20001002 0.128 12.24001002 0.132 12.28001002 0.136 12.32001002 0.14 12.36001002 0.144 12.40001002 0.148 12.44001002 0.152 12.48001002 0.156 12.52001002 0.16 12.56001002 0.164 12.60001002 0.168 12.64001002 0.172 12.68001002 0.176 12.72001002 0.18 12.76001002 0.184 12.80001002 0.188 12.84001002 0.192 12.88001002 0.196 12.92001002 0.2 12.96001002 0.204 13.00001002 0.208 13.04001002 0.212 13.08001002 0.216 13.12001002 0.22 13.16001002 0.224 13.20001002 0.228 13.24001002 0.232 13.28001002 0.236 13.32001002 0.24 13.36001002 0.244 13.40001002 0.248 13.44001002 0.252 13.48001002 0.256 13.52001002 0.26 13.56001002 0.264 13.60001002 0.268 13.64001002 0.272 13.68001002 0.276 13.72001002 0.28 13.76001002 0.284 13.80001002 0.288 13.84001002 0.292 13.88001002 0.296 13.92001002 0.3 13.96001002 0.304 14.00001002 0.308 14.00001022 0.33784 14.00001042 0.36768 14.00001062 0.39752 14.00001082 0.42736 14.00001102 0.4572 14.00001122 0.48704 14.00001142 0.51688 14.00001162 0.54672 14.00001182 0.57656 14.00001202 0.6064 14.00001222 0.63624 14.00001242 0.66608 14.00001262 0.69592 14.00001282 0.72576 14.00001302 0.7556 14.00001322 0.78544 14.00001342 0.81528 14.00001362 0.84512 14.00001382 0.87496 14.00001402 0.9048 14.00001422 0.93464 14.00001442 0.96448 14.00001462 0.99432 14.00001482 1.02416 14.00001502 1.054 14.00001522 1.08384 14.00001542 1.11368 14.00001562 1.14352 14.00001582 1.17336 14.00001602 1.2032 14.00001622 1.23304 14.00001642 1.26288 14.00001662 1.29272 14.00001682 1.32256 14.00001702 1.3524 14.00001722 1.38224 14.00001742 1.41208 14.00001762 1.44192 14.00001782 1.47176 14.00001802 1.5016 14.00001822 1.53144 14.00001842 1.56128 14.00001862 1.59112 14.00001882 1.62096 14.00001902 1.6508 14.00001922 1.68064 14.00001942 1.71048 14.00001962 1.74032 14.00001982 1.77016 14.00002002 1.8 14.00002102 1.8)
VD1 d1 0 PWL(0 1.8 1e-08 1.8 1.1e-08 0)
X1 ck1 d1 q1 0 0 vp1 vp1 n1_1 n2_1 m2k_c
.control
set noaskquit
tran 1n 14.000021 0 0.001
let tlast = time[length(time)-1]
if tlast ge 14.00002092
 echo SIMOK
end
let qend1 = v(q1)[length(v(q1))-1]
echo QEND 1 $&qend1
meas tran n1h1 find v(n1_1) at=12.00001
meas tran n2h1 find v(n2_1) at=12.00001
echo HOLDNODES 1 $&n1h1 $&n2h1
meas tran n1p1 find v(n1_1) at=11.00001
meas tran n2p1 find v(n2_1) at=11.00001
echo HOLDPRE 1 $&n1p1 $&n2p1
quit
.endc
.end
