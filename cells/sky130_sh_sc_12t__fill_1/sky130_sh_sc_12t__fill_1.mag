magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 130 854
<< pwell >>
rect 0 0 92 312
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 799 29 833
rect 63 799 92 833
<< viali >>
rect 29 -17 63 17
rect 29 799 63 833
<< metal1 >>
rect 0 -48 92 -17
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 17 92 48
rect 0 695 92 733
rect 0 768 92 799
rect 0 799 29 833
rect 63 799 92 833
rect 0 833 92 864
<< labels >>
flabel metal1 s 0 -48 92 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 92 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 92 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 92 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 130 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 816
string LEFclass CORE SPACER
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
