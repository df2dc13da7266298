magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 222 854
<< pwell >>
rect 0 0 184 312
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 184 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 29 799 63 833
rect 121 799 155 833
<< metal1 >>
rect 0 -48 184 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 17 184 48
rect 0 695 184 733
rect 0 768 184 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 184 833
rect 0 833 184 864
<< labels >>
flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 184 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 184 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 184 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 222 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 816
string LEFclass CORE SPACER
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
