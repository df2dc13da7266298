magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1786 854
<< pwell >>
rect 0 0 1748 312
<< scnmos >>
rect 126 72 426 156
rect 491 72 521 156
rect 859 72 889 272
rect 951 72 981 272
rect 1181 72 1211 272
rect 1273 72 1303 272
rect 1503 72 1533 272
rect 1595 72 1625 272
<< scpmos >>
rect 491 592 521 676
rect 580 592 800 676
<< ndiff >>
rect 67 72 126 85
rect 426 72 491 85
rect 521 72 577 85
rect 803 72 859 85
rect 889 72 951 85
rect 981 72 1037 85
rect 1125 72 1181 85
rect 1211 72 1273 85
rect 1303 72 1359 85
rect 1447 72 1503 85
rect 1533 72 1595 85
rect 1625 72 1681 85
rect 67 85 75 119
rect 109 85 126 119
rect 426 85 443 119
rect 477 85 491 119
rect 521 85 535 119
rect 569 85 577 119
rect 803 85 811 119
rect 845 85 859 119
rect 889 85 903 119
rect 937 85 951 119
rect 981 85 995 119
rect 1029 85 1037 119
rect 1125 85 1133 119
rect 1167 85 1181 119
rect 1211 85 1225 119
rect 1259 85 1273 119
rect 1303 85 1317 119
rect 1351 85 1359 119
rect 1447 85 1455 119
rect 1489 85 1503 119
rect 1533 85 1547 119
rect 1581 85 1595 119
rect 1625 85 1639 119
rect 1673 85 1681 119
rect 67 119 126 156
rect 426 119 491 156
rect 521 119 577 156
rect 803 119 859 153
rect 889 119 951 153
rect 981 119 1037 153
rect 1125 119 1181 153
rect 1211 119 1273 153
rect 1303 119 1359 153
rect 1447 119 1503 153
rect 1533 119 1595 153
rect 1625 119 1681 153
rect 803 153 811 187
rect 845 153 859 187
rect 889 153 903 187
rect 937 153 951 187
rect 981 153 995 187
rect 1029 153 1037 187
rect 1125 153 1133 187
rect 1167 153 1181 187
rect 1211 153 1225 187
rect 1259 153 1273 187
rect 1303 153 1317 187
rect 1351 153 1359 187
rect 1447 153 1455 187
rect 1489 153 1503 187
rect 1533 153 1547 187
rect 1581 153 1595 187
rect 1625 153 1639 187
rect 1673 153 1681 187
rect 803 187 859 221
rect 889 187 951 221
rect 981 187 1037 221
rect 1125 187 1181 221
rect 1211 187 1273 221
rect 1303 187 1359 221
rect 1447 187 1503 221
rect 1533 187 1595 221
rect 1625 187 1681 221
rect 803 221 811 255
rect 845 221 859 255
rect 889 221 903 255
rect 937 221 951 255
rect 981 221 995 255
rect 1029 221 1037 255
rect 1125 221 1133 255
rect 1167 221 1181 255
rect 1211 221 1225 255
rect 1259 221 1273 255
rect 1303 221 1317 255
rect 1351 221 1359 255
rect 1447 221 1455 255
rect 1489 221 1503 255
rect 1533 221 1547 255
rect 1581 221 1595 255
rect 1625 221 1639 255
rect 1673 221 1681 255
rect 803 255 859 272
rect 889 255 951 272
rect 981 255 1037 272
rect 1125 255 1181 272
rect 1211 255 1273 272
rect 1303 255 1359 272
rect 1447 255 1503 272
rect 1533 255 1595 272
rect 1625 255 1681 272
<< pdiff >>
rect 435 592 491 629
rect 521 592 580 629
rect 800 592 853 629
rect 435 629 443 663
rect 477 629 491 663
rect 521 629 535 663
rect 569 629 580 663
rect 800 629 811 663
rect 845 629 853 663
rect 435 663 491 676
rect 521 663 580 676
rect 800 663 853 676
<< poly >>
rect 126 46 426 72
rect 491 46 521 72
rect 859 46 889 72
rect 951 46 981 72
rect 1181 46 1211 72
rect 1273 46 1303 72
rect 1503 46 1533 72
rect 1595 46 1625 72
rect 126 156 426 221
rect 491 156 521 205
rect 479 205 533 221
rect 126 221 259 255
rect 293 221 426 255
rect 479 221 489 255
rect 523 221 533 255
rect 126 255 426 271
rect 479 255 533 271
rect 491 271 521 592
rect 859 272 889 477
rect 951 272 981 341
rect 1181 272 1211 341
rect 1273 272 1303 545
rect 1503 272 1533 409
rect 1595 272 1625 545
rect 939 341 993 357
rect 1169 341 1223 357
rect 939 357 949 391
rect 983 357 993 391
rect 1169 357 1179 391
rect 1213 357 1223 391
rect 939 391 993 407
rect 1169 391 1223 407
rect 580 409 800 425
rect 1491 409 1545 425
rect 580 425 673 459
rect 707 425 800 459
rect 1491 425 1501 459
rect 1535 425 1545 459
rect 580 459 800 592
rect 1491 459 1545 475
rect 847 477 901 493
rect 847 493 857 527
rect 891 493 901 527
rect 847 527 901 543
rect 1261 545 1315 561
rect 1583 545 1637 561
rect 1261 561 1271 595
rect 1305 561 1315 595
rect 1583 561 1593 595
rect 1627 561 1637 595
rect 1261 595 1315 611
rect 1583 595 1637 611
rect 491 676 521 702
rect 580 676 800 702
<< ndiffc >>
rect 75 85 109 119
rect 443 85 477 119
rect 535 85 569 119
rect 811 85 845 119
rect 903 85 937 119
rect 995 85 1029 119
rect 1133 85 1167 119
rect 1225 85 1259 119
rect 1317 85 1351 119
rect 1455 85 1489 119
rect 1547 85 1581 119
rect 1639 85 1673 119
rect 811 153 845 187
rect 903 153 937 187
rect 995 153 1029 187
rect 1133 153 1167 187
rect 1225 153 1259 187
rect 1317 153 1351 187
rect 1455 153 1489 187
rect 1547 153 1581 187
rect 1639 153 1673 187
rect 811 221 845 255
rect 903 221 937 255
rect 995 221 1029 255
rect 1133 221 1167 255
rect 1225 221 1259 255
rect 1317 221 1351 255
rect 1455 221 1489 255
rect 1547 221 1581 255
rect 1639 221 1673 255
<< pdiffc >>
rect 443 629 477 663
rect 535 629 569 663
rect 811 629 845 663
<< polycont >>
rect 259 221 293 255
rect 489 221 523 255
rect 949 357 983 391
rect 1179 357 1213 391
rect 673 425 707 459
rect 1501 425 1535 459
rect 857 493 891 527
rect 1271 561 1305 595
rect 1593 561 1627 595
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
rect 443 17 477 85
rect 1317 17 1351 85
rect 1455 17 1489 85
rect 1639 17 1673 85
rect 75 69 109 85
rect 535 69 569 85
rect 811 69 845 85
rect 903 69 937 85
rect 995 69 1029 85
rect 1133 69 1167 85
rect 1225 69 1259 85
rect 1547 69 1581 85
rect 109 85 293 119
rect 569 85 581 119
rect 75 119 109 135
rect 259 119 293 221
rect 443 119 477 135
rect 535 119 569 135
rect 811 119 845 153
rect 903 119 937 153
rect 995 119 1029 153
rect 1133 119 1167 153
rect 1225 119 1259 153
rect 1317 119 1351 153
rect 1455 119 1489 153
rect 1547 119 1581 153
rect 1639 119 1673 153
rect 811 187 845 221
rect 903 187 937 221
rect 995 187 1029 221
rect 1133 187 1167 221
rect 1225 187 1259 221
rect 1317 187 1351 221
rect 1455 187 1489 221
rect 1547 187 1581 221
rect 1639 187 1673 221
rect 243 221 259 255
rect 293 221 339 255
rect 397 221 489 255
rect 523 221 539 255
rect 753 221 811 255
rect 1029 221 1041 255
rect 1075 221 1133 255
rect 305 255 339 289
rect 397 255 431 493
rect 581 255 615 425
rect 811 255 845 357
rect 903 255 937 289
rect 995 255 1029 271
rect 1133 255 1167 271
rect 1225 255 1259 289
rect 1317 255 1351 271
rect 1455 255 1489 271
rect 1547 255 1581 289
rect 1639 255 1673 271
rect 765 357 845 391
rect 933 357 949 391
rect 983 357 1179 391
rect 1213 357 1229 391
rect 765 391 799 493
rect 949 391 983 493
rect 581 425 673 459
rect 707 425 723 459
rect 1485 425 1501 459
rect 1535 425 1551 459
rect 1501 459 1535 561
rect 397 493 477 527
rect 719 493 799 527
rect 841 493 857 527
rect 891 493 983 527
rect 443 527 477 629
rect 719 527 753 629
rect 1255 561 1271 595
rect 1305 561 1593 595
rect 1627 561 1643 595
rect 535 613 569 629
rect 811 613 845 629
rect 719 629 811 663
rect 443 663 477 679
rect 535 663 569 799
rect 811 663 845 679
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
rect 581 85 615 119
rect 581 221 615 255
rect 719 221 753 255
rect 1041 221 1075 255
rect 305 289 339 323
rect 903 289 937 323
rect 1225 289 1259 323
rect 1547 289 1581 323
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
rect 569 79 627 85
rect 569 85 581 119
rect 615 85 627 119
rect 569 119 627 125
rect 584 125 612 215
rect 569 215 627 221
rect 707 215 765 221
rect 1029 215 1087 221
rect 569 221 581 255
rect 615 221 627 255
rect 707 221 719 255
rect 753 221 765 224
rect 1029 221 1041 224
rect 1075 221 1087 255
rect 753 224 1041 252
rect 753 252 765 255
rect 1029 252 1041 255
rect 569 255 627 261
rect 707 255 765 261
rect 1029 255 1087 261
rect 722 261 750 292
rect 293 283 351 289
rect 891 283 949 289
rect 1213 283 1271 289
rect 1535 283 1593 289
rect 293 289 305 323
rect 339 289 351 292
rect 891 289 903 323
rect 937 289 949 292
rect 1213 289 1225 292
rect 1259 289 1271 292
rect 1535 289 1547 292
rect 1581 289 1593 323
rect 339 292 750 320
rect 937 292 1225 320
rect 1259 292 1547 320
rect 339 320 351 323
rect 937 320 949 323
rect 1213 320 1225 323
rect 1259 320 1271 323
rect 1535 320 1547 323
rect 293 323 351 329
rect 891 323 949 329
rect 1213 323 1271 329
rect 1535 323 1593 329
rect 0 695 1748 733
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
flabel locali s 903 493 937 527 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 1317 561 1351 595 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel locali s 121 85 155 119 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 811 69 845 271 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 995 69 1029 271 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel metal1 s 308 292 336 320 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1748 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
