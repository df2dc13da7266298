magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1786 854
<< pwell >>
rect 0 0 1748 312
<< scnmos >>
rect 905 72 935 200
rect 997 72 1027 200
rect 1231 72 1621 156
<< scpmos >>
rect 134 452 234 676
rect 318 452 418 676
rect 502 452 602 676
rect 686 452 786 676
rect 997 508 1027 676
rect 1089 508 1119 676
rect 1387 592 1465 676
<< ndiff >>
rect 849 72 905 85
rect 935 72 997 200
rect 1027 72 1083 85
rect 1171 72 1231 85
rect 1621 72 1681 85
rect 849 85 857 119
rect 891 85 905 119
rect 1027 85 1041 119
rect 1075 85 1083 119
rect 1171 85 1179 119
rect 1213 85 1231 119
rect 1621 85 1639 119
rect 1673 85 1681 119
rect 849 119 905 153
rect 1027 119 1083 153
rect 1171 119 1231 156
rect 1621 119 1681 156
rect 849 153 857 187
rect 891 153 905 187
rect 1027 153 1041 187
rect 1075 153 1083 187
rect 849 187 905 200
rect 1027 187 1083 200
<< pdiff >>
rect 67 452 134 493
rect 234 452 318 493
rect 418 452 502 493
rect 602 452 686 493
rect 786 452 853 493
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
rect 941 508 997 561
rect 1027 508 1089 561
rect 1119 508 1175 561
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
rect 941 561 949 595
rect 983 561 997 595
rect 1027 561 1041 595
rect 1075 561 1089 595
rect 1119 561 1133 595
rect 1167 561 1175 595
rect 1309 592 1387 629
rect 1465 592 1543 629
rect 67 595 134 629
rect 234 595 318 629
rect 418 595 502 629
rect 602 595 686 629
rect 786 595 853 629
rect 941 595 997 629
rect 1027 595 1089 629
rect 1119 595 1175 629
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
rect 941 629 949 663
rect 983 629 997 663
rect 1027 629 1041 663
rect 1075 629 1089 663
rect 1119 629 1133 663
rect 1167 629 1175 663
rect 1309 629 1317 663
rect 1351 629 1387 663
rect 1465 629 1501 663
rect 1535 629 1543 663
rect 67 663 134 676
rect 234 663 318 676
rect 418 663 502 676
rect 602 663 686 676
rect 786 663 853 676
rect 941 663 997 676
rect 1027 663 1089 676
rect 1119 663 1175 676
rect 1309 663 1387 676
rect 1465 663 1543 676
<< poly >>
rect 905 46 935 72
rect 997 46 1027 72
rect 1231 46 1621 72
rect 1231 156 1621 221
rect 905 200 935 409
rect 997 200 1027 273
rect 1231 221 1409 238
rect 1443 221 1621 238
rect 1387 238 1409 255
rect 1443 238 1465 255
rect 1387 255 1465 592
rect 985 273 1039 289
rect 985 289 995 323
rect 1029 289 1039 323
rect 985 323 1039 339
rect 997 339 1027 508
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
rect 134 391 234 452
rect 318 391 418 452
rect 502 391 602 452
rect 686 391 786 452
rect 893 409 947 425
rect 1077 409 1131 425
rect 893 425 903 459
rect 937 425 947 459
rect 1077 425 1087 459
rect 1121 425 1131 459
rect 893 459 947 475
rect 1077 459 1131 475
rect 1089 475 1119 508
rect 134 676 234 702
rect 318 676 418 702
rect 502 676 602 702
rect 686 676 786 702
rect 997 676 1027 702
rect 1089 676 1119 702
rect 1387 676 1465 702
<< ndiffc >>
rect 857 85 891 119
rect 1041 85 1075 119
rect 1179 85 1213 119
rect 1639 85 1673 119
rect 857 153 891 187
rect 1041 153 1075 187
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
rect 949 561 983 595
rect 1041 561 1075 595
rect 1133 561 1167 595
rect 75 629 109 663
rect 259 629 293 663
rect 443 629 477 663
rect 627 629 661 663
rect 811 629 845 663
rect 949 629 983 663
rect 1041 629 1075 663
rect 1133 629 1167 663
rect 1317 629 1351 663
rect 1501 629 1535 663
<< polycont >>
rect 1409 221 1443 255
rect 995 289 1029 323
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
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1748 17
rect 857 17 891 85
rect 1501 17 1535 629
rect 1639 17 1673 85
rect 1041 69 1075 85
rect 1179 69 1213 85
rect 857 119 891 153
rect 1041 119 1075 153
rect 1179 119 1213 289
rect 1639 119 1673 135
rect 857 187 891 203
rect 1041 187 1075 221
rect 1305 221 1409 255
rect 1443 221 1459 255
rect 903 289 995 323
rect 1029 289 1045 323
rect 1179 289 1259 323
rect 1225 323 1259 561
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
rect 1121 425 1167 459
rect 259 459 293 493
rect 627 459 661 493
rect 75 477 109 493
rect 443 477 477 493
rect 811 477 845 493
rect 75 527 109 561
rect 259 527 293 561
rect 443 527 477 561
rect 627 527 661 561
rect 811 527 845 561
rect 1041 527 1075 561
rect 949 545 983 561
rect 1133 545 1167 561
rect 937 561 949 595
rect 1167 561 1179 595
rect 1213 561 1259 595
rect 75 595 109 629
rect 259 595 293 629
rect 443 595 477 629
rect 627 595 661 629
rect 811 595 845 629
rect 949 595 983 629
rect 1041 595 1075 629
rect 1133 595 1167 629
rect 1225 595 1259 629
rect 1317 613 1351 629
rect 1225 629 1317 663
rect 75 663 109 799
rect 259 663 293 679
rect 443 663 477 799
rect 627 663 661 679
rect 811 663 845 799
rect 949 663 983 679
rect 1041 663 1075 679
rect 1133 663 1167 679
rect 1317 663 1351 679
rect 1501 663 1535 679
rect 167 731 201 747
rect 351 731 385 747
rect 535 731 569 747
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
rect 1259 799 1317 833
rect 1351 799 1409 833
rect 1443 799 1501 833
rect 1535 799 1593 833
rect 1627 799 1685 833
rect 1719 799 1748 833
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
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1041 221 1075 255
rect 1271 221 1305 255
rect 259 425 293 459
rect 627 425 661 459
rect 1041 493 1075 527
rect 903 561 937 595
rect 1179 561 1213 595
rect 167 697 201 731
rect 351 697 385 731
rect 535 697 569 731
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
rect 1317 799 1351 833
rect 1409 799 1443 833
rect 1501 799 1535 833
rect 1593 799 1627 833
rect 1685 799 1719 833
<< metal1 >>
rect 0 -48 1748 -17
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
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1748 17
rect 0 17 1748 48
rect 1029 215 1087 221
rect 1259 215 1317 221
rect 1029 221 1041 255
rect 1075 221 1087 224
rect 1259 221 1271 224
rect 1305 221 1317 255
rect 1075 224 1271 252
rect 1075 252 1087 255
rect 1259 252 1271 255
rect 1029 255 1087 261
rect 1259 255 1317 261
rect 1044 261 1072 487
rect 247 419 305 425
rect 615 419 673 425
rect 247 425 259 459
rect 293 425 305 428
rect 615 425 627 428
rect 661 425 673 459
rect 293 428 627 456
rect 293 456 305 459
rect 615 456 627 459
rect 247 459 305 465
rect 615 459 673 465
rect 630 465 658 564
rect 1029 487 1087 493
rect 1029 493 1041 527
rect 1075 493 1087 527
rect 1029 527 1087 533
rect 891 555 949 561
rect 1167 555 1225 561
rect 891 561 903 564
rect 937 561 949 564
rect 1167 561 1179 564
rect 1213 561 1225 595
rect 630 564 903 592
rect 937 564 1179 592
rect 891 592 903 595
rect 937 592 949 595
rect 1167 592 1179 595
rect 891 595 949 601
rect 1167 595 1225 601
rect 155 691 213 695
rect 339 691 397 695
rect 523 691 581 695
rect 707 691 765 695
rect 0 695 1748 697
rect 0 697 167 731
rect 201 697 351 731
rect 385 697 535 731
rect 569 697 719 731
rect 753 697 1748 731
rect 0 731 1748 733
rect 155 733 213 737
rect 339 733 397 737
rect 523 733 581 737
rect 707 733 765 737
rect 0 768 1748 799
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
rect 1443 799 1501 833
rect 1535 799 1593 833
rect 1627 799 1685 833
rect 1719 799 1748 833
rect 0 833 1748 864
<< labels >>
flabel metal1 s 0 -48 1748 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 1748 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 1748 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 1748 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 1786 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 903 289 937 323 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 949 425 983 459 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel locali s 1041 221 1075 255 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 1041 545 1075 679 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 1393 221 1459 255 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel metal1 s 1044 224 1072 252 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1748 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
