magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 682 854
<< pwell >>
rect 0 0 644 312
<< scnmos >>
rect 169 72 199 156
rect 399 72 429 200
rect 491 72 521 200
<< scpmos >>
rect 399 508 429 676
rect 491 508 521 676
rect 169 548 199 676
<< ndiff >>
rect 113 72 169 85
rect 199 72 255 85
rect 343 72 399 85
rect 429 72 491 85
rect 521 72 577 85
rect 113 85 121 119
rect 155 85 169 119
rect 199 85 213 119
rect 247 85 255 119
rect 343 85 351 119
rect 385 85 399 119
rect 429 85 443 119
rect 477 85 491 119
rect 521 85 535 119
rect 569 85 577 119
rect 113 119 169 156
rect 199 119 255 156
rect 343 119 399 153
rect 429 119 491 153
rect 521 119 577 153
rect 343 153 351 187
rect 385 153 399 187
rect 429 153 443 187
rect 477 153 491 187
rect 521 153 535 187
rect 569 153 577 187
rect 343 187 399 200
rect 429 187 491 200
rect 521 187 577 200
<< pdiff >>
rect 343 508 399 561
rect 429 508 491 561
rect 521 508 577 561
rect 113 548 169 561
rect 199 548 255 561
rect 113 561 121 595
rect 155 561 169 595
rect 199 561 213 595
rect 247 561 255 595
rect 343 561 351 595
rect 385 561 399 595
rect 429 561 443 595
rect 477 561 491 595
rect 521 561 535 595
rect 569 561 577 595
rect 113 595 169 629
rect 199 595 255 629
rect 343 595 399 629
rect 429 595 491 629
rect 521 595 577 629
rect 113 629 121 663
rect 155 629 169 663
rect 199 629 213 663
rect 247 629 255 663
rect 343 629 351 663
rect 385 629 399 663
rect 429 629 443 663
rect 477 629 491 663
rect 521 629 535 663
rect 569 629 577 663
rect 113 663 169 676
rect 199 663 255 676
rect 343 663 399 676
rect 429 663 491 676
rect 521 663 577 676
<< poly >>
rect 169 46 199 72
rect 399 46 429 72
rect 491 46 521 72
rect 169 156 199 273
rect 399 200 429 273
rect 491 200 521 409
rect 157 273 211 289
rect 387 273 441 289
rect 157 289 167 323
rect 201 289 211 323
rect 387 289 397 323
rect 431 289 441 323
rect 157 323 211 339
rect 387 323 441 339
rect 169 339 199 548
rect 399 339 429 508
rect 479 409 533 425
rect 479 425 489 459
rect 523 425 533 459
rect 479 459 533 475
rect 491 475 521 508
rect 169 676 199 702
rect 399 676 429 702
rect 491 676 521 702
<< ndiffc >>
rect 121 85 155 119
rect 213 85 247 119
rect 351 85 385 119
rect 443 85 477 119
rect 535 85 569 119
rect 351 153 385 187
rect 443 153 477 187
rect 535 153 569 187
<< pdiffc >>
rect 121 561 155 595
rect 213 561 247 595
rect 351 561 385 595
rect 443 561 477 595
rect 535 561 569 595
rect 121 629 155 663
rect 213 629 247 663
rect 351 629 385 663
rect 443 629 477 663
rect 535 629 569 663
<< polycont >>
rect 167 289 201 323
rect 397 289 431 323
rect 489 425 523 459
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 121 17 155 85
rect 351 17 385 85
rect 535 17 569 85
rect 213 69 247 85
rect 443 69 477 85
rect 121 119 155 135
rect 213 119 247 153
rect 351 119 385 153
rect 443 119 477 153
rect 535 119 569 153
rect 213 153 293 187
rect 259 187 293 289
rect 351 187 385 203
rect 443 187 477 221
rect 535 187 569 203
rect 167 221 201 289
rect 151 289 167 323
rect 201 289 217 323
rect 259 289 397 323
rect 431 289 477 323
rect 167 323 201 391
rect 259 323 293 493
rect 443 323 477 357
rect 443 357 523 391
rect 489 391 523 425
rect 473 425 489 459
rect 523 425 539 459
rect 213 493 293 527
rect 213 527 247 561
rect 443 527 477 561
rect 121 545 155 561
rect 351 545 385 561
rect 535 545 569 561
rect 121 595 155 629
rect 213 595 247 629
rect 351 595 385 629
rect 443 595 477 629
rect 535 595 569 629
rect 121 663 155 799
rect 213 663 247 679
rect 351 663 385 799
rect 443 663 477 679
rect 535 663 569 799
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
rect 443 221 477 255
rect 443 493 477 527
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
rect 431 215 489 221
rect 431 221 443 255
rect 477 221 489 255
rect 431 255 489 261
rect 446 261 474 487
rect 431 487 489 493
rect 431 493 443 527
rect 477 493 489 527
rect 431 527 489 533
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
flabel locali s 167 221 201 255 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 443 221 477 255 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
flabel locali s 443 545 477 679 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
flabel metal1 s 446 224 474 252 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
