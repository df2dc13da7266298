magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1326 854
<< pwell >>
rect 0 0 1288 312
<< scnmos >>
rect 870 72 970 272
rect 1054 72 1154 272
<< scpmos >>
rect 134 476 234 676
rect 318 476 418 676
rect 502 476 602 676
rect 686 476 786 676
<< ndiff >>
rect 803 72 870 85
rect 970 72 1054 85
rect 1154 72 1221 85
rect 803 85 811 119
rect 845 85 870 119
rect 970 85 995 119
rect 1029 85 1054 119
rect 1154 85 1179 119
rect 1213 85 1221 119
rect 803 119 870 153
rect 970 119 1054 153
rect 1154 119 1221 153
rect 803 153 811 187
rect 845 153 870 187
rect 970 153 995 187
rect 1029 153 1054 187
rect 1154 153 1179 187
rect 1213 153 1221 187
rect 803 187 870 221
rect 970 187 1054 221
rect 1154 187 1221 221
rect 803 221 811 255
rect 845 221 870 255
rect 970 221 995 255
rect 1029 221 1054 255
rect 1154 221 1179 255
rect 1213 221 1221 255
rect 803 255 870 272
rect 970 255 1054 272
rect 1154 255 1221 272
<< pdiff >>
rect 67 476 134 493
rect 234 476 318 493
rect 418 476 502 493
rect 602 476 686 493
rect 786 476 853 493
rect 67 493 75 527
rect 109 493 134 527
rect 234 493 259 527
rect 293 493 318 527
rect 418 493 443 527
rect 477 493 502 527
rect 602 493 627 527
rect 661 493 686 527
rect 786 493 811 527
rect 845 493 853 527
rect 67 527 134 561
rect 234 527 318 561
rect 418 527 502 561
rect 602 527 686 561
rect 786 527 853 561
rect 67 561 75 595
rect 109 561 134 595
rect 234 561 259 595
rect 293 561 318 595
rect 418 561 443 595
rect 477 561 502 595
rect 602 561 627 595
rect 661 561 686 595
rect 786 561 811 595
rect 845 561 853 595
rect 67 595 134 629
rect 234 595 318 629
rect 418 595 502 629
rect 602 595 686 629
rect 786 595 853 629
rect 67 629 75 663
rect 109 629 134 663
rect 234 629 259 663
rect 293 629 318 663
rect 418 629 443 663
rect 477 629 502 663
rect 602 629 627 663
rect 661 629 686 663
rect 786 629 811 663
rect 845 629 853 663
rect 67 663 134 676
rect 234 663 318 676
rect 418 663 502 676
rect 602 663 686 676
rect 786 663 853 676
<< poly >>
rect 870 46 970 72
rect 1054 46 1154 72
rect 870 272 970 425
rect 1054 272 1154 425
rect 134 341 234 357
rect 318 341 418 357
rect 502 341 602 357
rect 686 341 786 357
rect 134 357 167 391
rect 201 357 234 391
rect 318 357 351 391
rect 385 357 418 391
rect 502 357 535 391
rect 569 357 602 391
rect 686 357 719 391
rect 753 357 786 391
rect 134 391 234 476
rect 318 391 418 476
rect 502 391 602 476
rect 686 391 786 476
rect 870 425 903 459
rect 937 425 970 459
rect 1054 425 1087 459
rect 1121 425 1154 459
rect 870 459 970 475
rect 1054 459 1154 475
rect 134 676 234 702
rect 318 676 418 702
rect 502 676 602 702
rect 686 676 786 702
<< ndiffc >>
rect 811 85 845 119
rect 995 85 1029 119
rect 1179 85 1213 119
rect 811 153 845 187
rect 995 153 1029 187
rect 1179 153 1213 187
rect 811 221 845 255
rect 995 221 1029 255
rect 1179 221 1213 255
<< pdiffc >>
rect 75 493 109 527
rect 259 493 293 527
rect 443 493 477 527
rect 627 493 661 527
rect 811 493 845 527
rect 75 561 109 595
rect 259 561 293 595
rect 443 561 477 595
rect 627 561 661 595
rect 811 561 845 595
rect 75 629 109 663
rect 259 629 293 663
rect 443 629 477 663
rect 627 629 661 663
rect 811 629 845 663
<< polycont >>
rect 167 357 201 391
rect 351 357 385 391
rect 535 357 569 391
rect 719 357 753 391
rect 903 425 937 459
rect 1087 425 1121 459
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
rect 1259 -17 1288 17
rect 995 17 1029 85
rect 811 69 845 85
rect 1179 69 1213 85
rect 811 119 845 153
rect 995 119 1029 153
rect 1179 119 1213 153
rect 811 187 845 221
rect 995 187 1029 221
rect 1179 187 1213 221
rect 259 221 811 255
rect 1087 221 1179 255
rect 259 255 293 493
rect 627 255 661 493
rect 811 255 845 271
rect 995 255 1029 271
rect 1087 255 1121 425
rect 1179 255 1213 271
rect 167 341 201 357
rect 351 341 385 357
rect 535 341 569 357
rect 719 341 753 357
rect 151 357 167 391
rect 201 357 217 391
rect 335 357 351 391
rect 385 357 401 391
rect 519 357 535 391
rect 569 357 585 391
rect 703 357 719 391
rect 753 357 769 391
rect 167 391 201 697
rect 351 391 385 697
rect 535 391 569 697
rect 719 391 753 697
rect 887 425 903 459
rect 937 425 1087 459
rect 1121 425 1137 459
rect 75 477 109 493
rect 443 477 477 493
rect 811 477 845 493
rect 75 527 109 561
rect 259 527 293 561
rect 443 527 477 561
rect 627 527 661 561
rect 811 527 845 561
rect 75 595 109 629
rect 259 595 293 629
rect 443 595 477 629
rect 627 595 661 629
rect 811 595 845 629
rect 75 663 109 799
rect 259 663 293 697
rect 443 663 477 799
rect 627 663 661 697
rect 811 663 845 799
rect 167 731 201 747
rect 259 731 293 747
rect 351 731 385 747
rect 535 731 569 747
rect 627 731 661 747
rect 719 731 753 747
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
rect 1259 799 1288 833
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
rect 167 697 201 731
rect 259 697 293 731
rect 351 697 385 731
rect 535 697 569 731
rect 627 697 661 731
rect 719 697 753 731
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
<< metal1 >>
rect 0 -48 1288 -17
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
rect 1259 -17 1288 17
rect 0 17 1288 48
rect 155 691 213 695
rect 247 691 305 695
rect 339 691 397 695
rect 523 691 581 695
rect 615 691 673 695
rect 707 691 765 695
rect 0 695 1288 697
rect 0 697 167 731
rect 201 697 259 731
rect 293 697 351 731
rect 385 697 535 731
rect 569 697 627 731
rect 661 697 719 731
rect 753 697 1288 731
rect 0 731 1288 733
rect 155 733 213 737
rect 247 733 305 737
rect 339 733 397 737
rect 523 733 581 737
rect 615 733 673 737
rect 707 733 765 737
rect 0 768 1288 799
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
rect 1259 799 1288 833
rect 0 833 1288 864
<< labels >>
flabel metal1 s 0 -48 1288 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 1288 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 1288 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 1288 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 1326 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 949 425 983 459 0 FreeSans 200 0 0 0 IREF
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1288 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
