magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 406 854
<< pwell >>
rect 0 0 368 312
<< scnmos >>
rect 123 72 153 200
rect 215 72 245 200
<< scpmos >>
rect 123 508 153 676
rect 215 508 245 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 200
rect 245 72 301 85
rect 67 85 75 119
rect 109 85 123 119
rect 245 85 259 119
rect 293 85 301 119
rect 67 119 123 153
rect 245 119 301 153
rect 67 153 75 187
rect 109 153 123 187
rect 245 153 259 187
rect 293 153 301 187
rect 67 187 123 200
rect 245 187 301 200
<< pdiff >>
rect 67 508 123 561
rect 153 508 215 561
rect 245 508 301 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 215 595
rect 245 561 259 595
rect 293 561 301 595
rect 67 595 123 629
rect 153 595 215 629
rect 245 595 301 629
rect 67 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 215 663
rect 245 629 259 663
rect 293 629 301 663
rect 67 663 123 676
rect 153 663 215 676
rect 245 663 301 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 123 200 153 409
rect 215 200 245 273
rect 203 273 257 289
rect 203 289 213 323
rect 247 289 257 323
rect 203 323 257 339
rect 215 339 245 508
rect 111 409 165 425
rect 111 425 121 459
rect 155 425 165 459
rect 111 459 165 475
rect 123 475 153 508
rect 123 676 153 702
rect 215 676 245 702
<< ndiffc >>
rect 75 85 109 119
rect 259 85 293 119
rect 75 153 109 187
rect 259 153 293 187
<< pdiffc >>
rect 75 561 109 595
rect 167 561 201 595
rect 259 561 293 595
rect 75 629 109 663
rect 167 629 201 663
rect 259 629 293 663
<< polycont >>
rect 213 289 247 323
rect 121 425 155 459
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 75 17 109 85
rect 259 69 293 85
rect 167 85 259 119
rect 293 85 305 119
rect 75 119 109 153
rect 213 119 293 153
rect 213 153 259 187
rect 293 153 339 187
rect 75 187 109 203
rect 213 187 339 255
rect 63 289 121 323
rect 197 289 213 323
rect 247 289 339 323
rect 29 323 155 357
rect 29 357 339 391
rect 213 391 247 425
rect 305 391 339 425
rect 29 425 121 459
rect 155 425 171 459
rect 213 425 259 459
rect 293 425 339 459
rect 167 527 201 561
rect 75 545 109 561
rect 259 545 293 561
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
rect 75 663 109 799
rect 167 663 201 679
rect 259 663 293 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 305 85 339 119
rect 29 289 63 323
rect 121 289 155 323
rect 259 425 293 459
rect 167 493 201 527
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
<< metal1 >>
rect 0 -48 368 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 17 368 48
rect 293 79 351 85
rect 293 85 305 88
rect 339 85 351 119
rect 32 88 305 119
rect 32 119 351 125
rect 32 125 336 184
rect 32 184 106 283
rect 216 184 336 252
rect 17 283 167 289
rect 17 289 29 323
rect 63 289 121 323
rect 155 289 167 292
rect 155 292 198 323
rect 17 323 198 329
rect 32 329 198 360
rect 32 360 336 388
rect 170 388 336 425
rect 170 425 259 459
rect 293 425 336 459
rect 170 459 336 487
rect 155 487 336 493
rect 155 493 167 527
rect 201 493 336 524
rect 201 524 213 527
rect 155 527 213 533
rect 0 695 368 733
rect 0 768 368 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
rect 0 833 368 864
<< labels >>
flabel metal1 s 0 -48 368 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 368 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 368 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 368 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 406 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 259 289 293 323 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 29 425 63 459 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel locali s 167 85 201 119 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 167 545 201 679 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 29 289 63 323 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel metal1 s 32 88 60 116 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
