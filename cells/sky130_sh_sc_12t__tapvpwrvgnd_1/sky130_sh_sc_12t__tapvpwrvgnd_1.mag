magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 130 854
<< psubdiff >>
rect 29 60 63 109
rect 29 143 63 177
rect 29 211 63 260
<< nsubdiff >>
rect 29 460 63 515
rect 29 549 63 583
rect 29 617 63 651
rect 29 685 63 740
<< psubdiffcont >>
rect 29 109 63 143
rect 29 177 63 211
<< nsubdiffcont >>
rect 29 515 63 549
rect 29 583 63 617
rect 29 651 63 685
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
rect 29 17 63 109
rect 29 143 63 177
rect 29 211 63 227
rect 29 499 63 515
rect 29 549 63 583
rect 29 617 63 651
rect 29 685 63 799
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
<< properties >>
string FIXED_BBOX 0 0 92 816
string LEFclass CORE WELLTAP
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
