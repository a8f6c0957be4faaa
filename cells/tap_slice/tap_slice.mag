magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1978 1352 1988
rect -1298 -963 1390 1978
rect -1260 -1308 1352 -963
<< nwell >>
rect -38 297 130 718
<< pwell >>
rect 0 0 92 297
<< psubdiff >>
rect 29 190 63 214
rect 29 122 63 156
rect 29 64 63 88
<< nsubdiff >>
rect 29 592 63 616
rect 29 524 63 558
rect 29 466 63 490
<< psubdiffcont >>
rect 29 156 63 190
rect 29 88 63 122
<< nsubdiffcont >>
rect 29 558 63 592
rect 29 490 63 524
<< locali >>
rect 0 663 29 697
rect 63 663 92 697
rect 17 592 75 663
rect 17 558 29 592
rect 63 558 75 592
rect 17 524 75 558
rect 17 490 29 524
rect 63 490 75 524
rect 17 466 75 490
rect 17 190 75 214
rect 17 156 29 190
rect 63 156 75 190
rect 17 122 75 156
rect 17 88 29 122
rect 63 88 75 122
rect 17 17 75 88
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 663 63 697
rect 29 -17 63 17
<< metal1 >>
rect 0 697 92 728
rect 0 663 29 697
rect 63 663 92 697
rect 0 632 92 663
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
rlabel metal1 0 -48 92 48 0 VGND
port 1 nsew ground bidirectional abutment
rlabel metal1 0 632 92 728 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 680
string LEFclass CORE WELLTAP
string LEFsite ecsite
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 297 92 680
string MASKHINTS_NSDM 0 441 92 642 0 -38 92 38
string MASKHINTS_PSDM 0 642 92 718 0 38 92 441
<< end >>
