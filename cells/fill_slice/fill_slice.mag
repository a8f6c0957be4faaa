magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1308 1352 1988
<< nwell >>
rect 0 297 92 718
<< pwell >>
rect 0 0 92 297
<< locali >>
rect 0 663 29 697
rect 63 663 92 697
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
rlabel pwell 29 120 63 154 0 VNB
port 2 nsew ground bidirectional abutment
rlabel nwell 29 417 63 451 0 VPB
port 3 nsew power bidirectional abutment
rlabel metal1 0 632 92 728 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 680
string LEFclass CORE SPACER
string LEFsite ecsite
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 297 92 680
string MASKHINTS_NSDM 0 -38 92 297
string MASKHINTS_PSDM 0 297 92 718
<< end >>
