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
rect 123 476 153 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 209 85
rect 67 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 209 119
rect 67 119 123 153
rect 153 119 209 153
rect 67 153 75 187
rect 109 153 123 187
rect 153 153 167 187
rect 201 153 209 187
rect 67 187 123 202
rect 153 187 209 202
<< pdiff >>
rect 67 476 123 493
rect 153 476 209 493
rect 67 493 75 527
rect 109 493 123 527
rect 153 493 167 527
rect 201 493 209 527
rect 67 527 123 561
rect 153 527 209 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 209 595
rect 67 595 123 629
rect 153 595 209 629
rect 67 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 209 663
rect 67 663 123 676
rect 153 663 209 676
<< poly >>
rect 123 46 153 72
rect 123 202 153 273
rect 111 273 165 289
rect 111 289 121 323
rect 155 289 165 323
rect 111 323 165 339
rect 123 339 153 476
rect 123 676 153 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 75 153 109 187
rect 167 153 201 187
<< pdiffc >>
rect 75 493 109 527
rect 167 493 201 527
rect 75 561 109 595
rect 167 561 201 595
rect 75 629 109 663
rect 167 629 201 663
<< polycont >>
rect 121 289 155 323
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 75 17 109 85
rect 167 69 201 85
rect 75 119 109 153
rect 167 119 201 153
rect 75 187 109 203
rect 167 187 201 221
rect 29 289 121 323
rect 155 289 171 323
rect 167 391 201 493
rect 75 477 109 493
rect 75 527 109 561
rect 167 527 201 561
rect 75 595 109 629
rect 167 595 201 629
rect 75 663 109 799
rect 167 663 201 679
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 167 221 201 255
rect 167 357 201 391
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
rect 155 215 213 221
rect 155 221 167 255
rect 201 221 213 255
rect 155 255 213 261
rect 170 261 198 351
rect 155 351 213 357
rect 155 357 167 391
rect 201 357 213 391
rect 155 391 213 397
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
flabel locali s 29 289 63 323 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 167 221 201 255 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 167 477 201 679 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel metal1 s 170 224 198 252 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
