magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 314 854
<< pwell >>
rect 0 0 276 312
<< scnmos >>
rect 123 72 153 202
<< scpmos >>
rect 123 528 153 728
<< ndiff >>
rect 67 72 123 86
rect 153 72 209 86
rect 67 86 75 120
rect 109 86 123 120
rect 153 86 167 120
rect 201 86 209 120
rect 67 120 123 154
rect 153 120 209 154
rect 67 154 75 188
rect 109 154 123 188
rect 153 154 167 188
rect 201 154 209 188
rect 67 188 123 202
rect 153 188 209 202
<< pdiff >>
rect 67 528 123 543
rect 153 528 209 543
rect 67 543 75 577
rect 109 543 123 577
rect 153 543 167 577
rect 201 543 209 577
rect 67 577 123 611
rect 153 577 209 611
rect 67 611 75 645
rect 109 611 123 645
rect 153 611 167 645
rect 201 611 209 645
rect 67 645 123 679
rect 153 645 209 679
rect 67 679 75 713
rect 109 679 123 713
rect 153 679 167 713
rect 201 679 209 713
rect 67 713 123 728
rect 153 713 209 728
<< poly >>
rect 123 46 153 72
rect 123 202 153 279
rect 59 279 153 289
rect 59 289 75 323
rect 109 289 153 323
rect 59 323 153 333
rect 123 333 153 528
rect 123 728 153 754
<< ndiffc >>
rect 75 86 109 120
rect 167 86 201 120
rect 75 154 109 188
rect 167 154 201 188
<< pdiffc >>
rect 75 543 109 577
rect 167 543 201 577
rect 75 611 109 645
rect 167 611 201 645
rect 75 679 109 713
rect 167 679 201 713
<< polycont >>
rect 75 289 109 323
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 75 17 109 86
rect 167 70 201 86
rect 75 120 109 154
rect 167 120 201 154
rect 75 188 109 204
rect 167 188 201 543
rect 59 289 75 323
rect 109 289 125 323
rect 59 323 125 391
rect 75 527 109 543
rect 75 577 109 611
rect 167 577 201 611
rect 75 645 109 679
rect 167 645 201 679
rect 75 713 109 799
rect 167 713 201 729
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
<< metal1 >>
rect 0 -48 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 17 276 48
rect 0 695 276 733
rect 0 768 276 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 0 833 276 864
<< labels >>
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 276 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 276 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 276 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 314 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 167 70 201 729 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel locali s 59 289 125 391 0 FreeSans 200 0 0 0 A
port 7 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
