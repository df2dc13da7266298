magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 682 854
<< pwell >>
rect 0 0 644 312
<< scnmos >>
rect 123 72 153 200
rect 215 72 245 200
rect 445 72 475 156
<< scpmos >>
rect 123 508 153 676
rect 215 508 245 676
rect 445 548 475 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 85
rect 245 72 301 85
rect 389 72 445 85
rect 475 72 531 85
rect 67 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 215 119
rect 245 85 259 119
rect 293 85 301 119
rect 389 85 397 119
rect 431 85 445 119
rect 475 85 489 119
rect 523 85 531 119
rect 67 119 123 153
rect 153 119 215 153
rect 245 119 301 153
rect 389 119 445 156
rect 475 119 531 156
rect 67 153 75 187
rect 109 153 123 187
rect 153 153 167 187
rect 201 153 215 187
rect 245 153 259 187
rect 293 153 301 187
rect 67 187 123 200
rect 153 187 215 200
rect 245 187 301 200
<< pdiff >>
rect 67 508 123 561
rect 153 508 215 561
rect 245 508 301 561
rect 389 548 445 561
rect 475 548 531 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 215 595
rect 245 561 259 595
rect 293 561 301 595
rect 389 561 397 595
rect 431 561 445 595
rect 475 561 489 595
rect 523 561 531 595
rect 67 595 123 629
rect 153 595 215 629
rect 245 595 301 629
rect 389 595 445 629
rect 475 595 531 629
rect 67 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 215 663
rect 245 629 259 663
rect 293 629 301 663
rect 389 629 397 663
rect 431 629 445 663
rect 475 629 489 663
rect 523 629 531 663
rect 67 663 123 676
rect 153 663 215 676
rect 245 663 301 676
rect 389 663 445 676
rect 475 663 531 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 445 46 475 72
rect 445 156 475 205
rect 123 200 153 273
rect 215 200 245 409
rect 433 205 487 221
rect 433 221 443 255
rect 477 221 487 255
rect 433 255 487 271
rect 445 271 475 548
rect 111 273 165 289
rect 111 289 121 323
rect 155 289 165 323
rect 111 323 165 339
rect 123 339 153 508
rect 203 409 257 425
rect 203 425 213 459
rect 247 425 257 459
rect 203 459 257 475
rect 215 475 245 508
rect 123 676 153 702
rect 215 676 245 702
rect 445 676 475 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 259 85 293 119
rect 397 85 431 119
rect 489 85 523 119
rect 75 153 109 187
rect 167 153 201 187
rect 259 153 293 187
<< pdiffc >>
rect 75 561 109 595
rect 167 561 201 595
rect 259 561 293 595
rect 397 561 431 595
rect 489 561 523 595
rect 75 629 109 663
rect 167 629 201 663
rect 259 629 293 663
rect 397 629 431 663
rect 489 629 523 663
<< polycont >>
rect 443 221 477 255
rect 121 289 155 323
rect 213 425 247 459
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 75 17 109 85
rect 259 17 293 85
rect 489 17 523 85
rect 167 69 201 85
rect 397 69 431 85
rect 75 119 109 153
rect 167 119 201 153
rect 259 119 293 153
rect 397 119 431 153
rect 489 119 523 135
rect 75 187 109 203
rect 167 187 201 221
rect 259 187 293 203
rect 427 221 443 255
rect 477 221 569 255
rect 105 289 121 323
rect 155 289 171 323
rect 121 323 155 425
rect 397 323 431 425
rect 121 425 213 459
rect 247 425 431 459
rect 397 459 431 561
rect 167 527 201 561
rect 75 545 109 561
rect 259 545 293 561
rect 489 545 523 561
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
rect 397 595 431 629
rect 489 595 523 629
rect 75 663 109 799
rect 167 663 201 679
rect 259 663 293 799
rect 397 663 431 679
rect 489 663 523 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 644 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 397 153 431 187
rect 167 221 201 255
rect 397 289 431 323
rect 167 493 201 527
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
<< metal1 >>
rect 0 -48 644 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 17 644 48
rect 385 147 443 153
rect 385 153 397 187
rect 431 153 443 187
rect 385 187 443 193
rect 400 193 428 283
rect 155 215 213 221
rect 155 221 167 255
rect 201 221 213 255
rect 155 255 213 261
rect 170 261 198 487
rect 385 283 443 289
rect 385 289 397 323
rect 431 289 443 323
rect 385 323 443 329
rect 155 487 213 493
rect 155 493 167 527
rect 201 493 213 527
rect 155 527 213 533
rect 0 695 644 733
rect 0 768 644 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 644 833
rect 0 833 644 864
<< labels >>
flabel metal1 s 0 -48 644 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 644 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 644 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 644 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 682 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 167 221 201 255 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
flabel locali s 167 545 201 679 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
flabel metal1 s 170 224 198 252 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
