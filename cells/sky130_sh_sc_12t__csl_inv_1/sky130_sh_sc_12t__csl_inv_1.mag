magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1510 854
<< pwell >>
rect 0 0 1472 312
<< scnmos >>
rect 123 72 153 272
rect 215 72 245 272
rect 1046 72 1346 156
<< scpmos >>
rect 318 476 418 676
rect 502 476 602 676
rect 686 476 786 676
rect 870 476 970 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 85
rect 245 72 301 85
rect 987 72 1046 85
rect 1346 72 1405 85
rect 67 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 215 119
rect 245 85 259 119
rect 293 85 301 119
rect 987 85 995 119
rect 1029 85 1046 119
rect 1346 85 1363 119
rect 1397 85 1405 119
rect 67 119 123 153
rect 153 119 215 153
rect 245 119 301 153
rect 987 119 1046 156
rect 1346 119 1405 156
rect 67 153 75 187
rect 109 153 123 187
rect 153 153 167 187
rect 201 153 215 187
rect 245 153 259 187
rect 293 153 301 187
rect 67 187 123 221
rect 153 187 215 221
rect 245 187 301 221
rect 67 221 75 255
rect 109 221 123 255
rect 153 221 167 255
rect 201 221 215 255
rect 245 221 259 255
rect 293 221 301 255
rect 67 255 123 272
rect 153 255 215 272
rect 245 255 301 272
<< pdiff >>
rect 251 476 318 493
rect 418 476 502 493
rect 602 476 686 493
rect 786 476 870 493
rect 970 476 1037 493
rect 251 493 259 527
rect 293 493 318 527
rect 418 493 443 527
rect 477 493 502 527
rect 602 493 627 527
rect 661 493 686 527
rect 786 493 811 527
rect 845 493 870 527
rect 970 493 995 527
rect 1029 493 1037 527
rect 251 527 318 561
rect 418 527 502 561
rect 602 527 686 561
rect 786 527 870 561
rect 970 527 1037 561
rect 251 561 259 595
rect 293 561 318 595
rect 418 561 443 595
rect 477 561 502 595
rect 602 561 627 595
rect 661 561 686 595
rect 786 561 811 595
rect 845 561 870 595
rect 970 561 995 595
rect 1029 561 1037 595
rect 251 595 318 629
rect 418 595 502 629
rect 602 595 686 629
rect 786 595 870 629
rect 970 595 1037 629
rect 251 629 259 663
rect 293 629 318 663
rect 418 629 443 663
rect 477 629 502 663
rect 602 629 627 663
rect 661 629 686 663
rect 786 629 811 663
rect 845 629 870 663
rect 970 629 995 663
rect 1029 629 1037 663
rect 251 663 318 676
rect 418 663 502 676
rect 602 663 686 676
rect 786 663 870 676
rect 970 663 1037 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 1046 46 1346 72
rect 1046 156 1346 221
rect 1046 221 1179 255
rect 1213 221 1346 255
rect 1046 255 1346 271
rect 123 272 153 477
rect 215 272 245 341
rect 203 341 257 357
rect 318 341 418 357
rect 502 341 602 357
rect 686 341 786 357
rect 870 341 970 357
rect 203 357 213 391
rect 247 357 257 391
rect 318 357 351 391
rect 385 357 418 391
rect 502 357 535 391
rect 569 357 602 391
rect 686 357 719 391
rect 753 357 786 391
rect 870 357 903 391
rect 937 357 970 391
rect 203 391 257 407
rect 318 391 418 476
rect 502 391 602 476
rect 686 391 786 476
rect 870 391 970 476
rect 111 477 165 493
rect 111 493 121 527
rect 155 493 165 527
rect 111 527 165 543
rect 318 676 418 702
rect 502 676 602 702
rect 686 676 786 702
rect 870 676 970 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 259 85 293 119
rect 995 85 1029 119
rect 1363 85 1397 119
rect 75 153 109 187
rect 167 153 201 187
rect 259 153 293 187
rect 75 221 109 255
rect 167 221 201 255
rect 259 221 293 255
<< pdiffc >>
rect 259 493 293 527
rect 443 493 477 527
rect 627 493 661 527
rect 811 493 845 527
rect 995 493 1029 527
rect 259 561 293 595
rect 443 561 477 595
rect 627 561 661 595
rect 811 561 845 595
rect 995 561 1029 595
rect 259 629 293 663
rect 443 629 477 663
rect 627 629 661 663
rect 811 629 845 663
rect 995 629 1029 663
<< polycont >>
rect 1179 221 1213 255
rect 213 357 247 391
rect 351 357 385 391
rect 535 357 569 391
rect 719 357 753 391
rect 903 357 937 391
rect 121 493 155 527
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 75 17 109 85
rect 259 17 293 85
rect 1363 17 1397 85
rect 167 69 201 85
rect 995 69 1029 85
rect 75 119 109 153
rect 167 119 201 153
rect 259 119 293 153
rect 995 119 1029 221
rect 1363 119 1397 135
rect 75 187 109 221
rect 167 187 201 221
rect 259 187 293 221
rect 443 221 1179 255
rect 1213 221 1229 255
rect 75 255 109 271
rect 167 255 201 289
rect 259 255 293 271
rect 443 255 477 289
rect 811 255 845 493
rect 443 323 477 493
rect 351 341 385 357
rect 535 341 569 357
rect 719 341 753 357
rect 903 341 937 357
rect 167 357 213 391
rect 247 357 263 391
rect 335 357 351 391
rect 385 357 401 391
rect 519 357 535 391
rect 569 357 585 391
rect 703 357 719 391
rect 753 357 769 391
rect 887 357 903 391
rect 937 357 953 391
rect 167 391 201 493
rect 351 391 385 697
rect 535 391 569 697
rect 719 391 753 697
rect 903 391 937 697
rect 259 477 293 493
rect 627 477 661 493
rect 995 477 1029 493
rect 105 493 121 527
rect 155 493 201 527
rect 259 527 293 561
rect 443 527 477 561
rect 627 527 661 561
rect 811 527 845 561
rect 995 527 1029 561
rect 259 595 293 629
rect 443 595 477 629
rect 627 595 661 629
rect 811 595 845 629
rect 995 595 1029 629
rect 259 663 293 799
rect 443 663 477 679
rect 627 663 661 799
rect 811 663 845 679
rect 995 663 1029 799
rect 351 731 385 747
rect 535 731 569 747
rect 719 731 753 747
rect 903 731 937 747
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1409 833
rect 1443 799 1472 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 167 289 201 323
rect 443 289 477 323
rect 351 697 385 731
rect 535 697 569 731
rect 719 697 753 731
rect 903 697 937 731
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
rect 857 799 891 833
rect 949 799 983 833
rect 1041 799 1075 833
rect 1133 799 1167 833
rect 1225 799 1259 833
rect 1317 799 1351 833
rect 1409 799 1443 833
<< metal1 >>
rect 0 -48 1472 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 17 1472 48
rect 155 283 213 289
rect 431 283 489 289
rect 155 289 167 323
rect 201 289 213 292
rect 431 289 443 292
rect 477 289 489 323
rect 201 292 443 320
rect 201 320 213 323
rect 431 320 443 323
rect 155 323 213 329
rect 431 323 489 329
rect 339 691 397 695
rect 523 691 581 695
rect 707 691 765 695
rect 891 691 949 695
rect 0 695 1472 697
rect 0 697 351 731
rect 385 697 535 731
rect 569 697 719 731
rect 753 697 903 731
rect 937 697 1472 731
rect 0 731 1472 733
rect 339 733 397 737
rect 523 733 581 737
rect 707 733 765 737
rect 891 733 949 737
rect 0 768 1472 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1409 833
rect 1443 799 1472 833
rect 0 833 1472 864
<< labels >>
flabel metal1 s 0 -48 1472 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 1472 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 1472 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 1472 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 1510 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 167 425 201 459 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 167 289 201 323 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 995 69 1029 135 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel metal1 s 170 292 198 320 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
