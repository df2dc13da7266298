magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1602 854
<< pwell >>
rect 0 0 1564 312
<< scnmos >>
rect 123 72 153 202
rect 955 72 1345 156
<< scpmos >>
rect 226 452 326 676
rect 410 452 510 676
rect 594 452 694 676
rect 778 452 878 676
rect 1411 476 1441 676
rect 1110 592 1190 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 209 85
rect 895 72 955 85
rect 1345 72 1405 85
rect 67 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 209 119
rect 895 85 903 119
rect 937 85 955 119
rect 1345 85 1363 119
rect 1397 85 1405 119
rect 67 119 123 153
rect 153 119 209 153
rect 895 119 955 156
rect 1345 119 1405 156
rect 67 153 75 187
rect 109 153 123 187
rect 153 153 167 187
rect 201 153 209 187
rect 67 187 123 202
rect 153 187 209 202
<< pdiff >>
rect 159 452 226 493
rect 326 452 410 493
rect 510 452 594 493
rect 694 452 778 493
rect 878 452 945 493
rect 1355 476 1411 493
rect 1441 476 1497 493
rect 159 493 167 527
rect 201 493 226 527
rect 326 493 351 527
rect 385 493 410 527
rect 510 493 535 527
rect 569 493 594 527
rect 694 493 719 527
rect 753 493 778 527
rect 878 493 903 527
rect 937 493 945 527
rect 1355 493 1363 527
rect 1397 493 1411 527
rect 1441 493 1455 527
rect 1489 493 1497 527
rect 159 527 226 561
rect 326 527 410 561
rect 510 527 594 561
rect 694 527 778 561
rect 878 527 945 561
rect 1355 527 1411 561
rect 1441 527 1497 561
rect 159 561 167 595
rect 201 561 226 595
rect 326 561 351 595
rect 385 561 410 595
rect 510 561 535 595
rect 569 561 594 595
rect 694 561 719 595
rect 753 561 778 595
rect 878 561 903 595
rect 937 561 945 595
rect 1355 561 1363 595
rect 1397 561 1411 595
rect 1441 561 1455 595
rect 1489 561 1497 595
rect 1033 592 1110 629
rect 1190 592 1267 629
rect 159 595 226 629
rect 326 595 410 629
rect 510 595 594 629
rect 694 595 778 629
rect 878 595 945 629
rect 1355 595 1411 629
rect 1441 595 1497 629
rect 159 629 167 663
rect 201 629 226 663
rect 326 629 351 663
rect 385 629 410 663
rect 510 629 535 663
rect 569 629 594 663
rect 694 629 719 663
rect 753 629 778 663
rect 878 629 903 663
rect 937 629 945 663
rect 1033 629 1041 663
rect 1075 629 1110 663
rect 1190 629 1225 663
rect 1259 629 1267 663
rect 1355 629 1363 663
rect 1397 629 1411 663
rect 1441 629 1455 663
rect 1489 629 1497 663
rect 159 663 226 676
rect 326 663 410 676
rect 510 663 594 676
rect 694 663 778 676
rect 878 663 945 676
rect 1033 663 1110 676
rect 1190 663 1267 676
rect 1355 663 1411 676
rect 1441 663 1497 676
<< poly >>
rect 123 46 153 72
rect 955 46 1345 72
rect 955 156 1345 221
rect 123 202 153 273
rect 1399 205 1453 221
rect 955 221 1133 238
rect 1167 221 1345 238
rect 1399 221 1409 255
rect 1443 221 1453 255
rect 1110 238 1133 255
rect 1167 238 1190 255
rect 1110 255 1190 592
rect 1399 255 1453 271
rect 1411 271 1441 476
rect 111 273 165 289
rect 111 289 121 323
rect 155 289 165 323
rect 111 323 165 339
rect 226 341 326 357
rect 410 341 510 357
rect 594 341 694 357
rect 778 341 878 357
rect 226 357 259 391
rect 293 357 326 391
rect 410 357 443 391
rect 477 357 510 391
rect 594 357 627 391
rect 661 357 694 391
rect 778 357 811 391
rect 845 357 878 391
rect 226 391 326 452
rect 410 391 510 452
rect 594 391 694 452
rect 778 391 878 452
rect 226 676 326 702
rect 410 676 510 702
rect 594 676 694 702
rect 778 676 878 702
rect 1110 676 1190 702
rect 1411 676 1441 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 903 85 937 119
rect 1363 85 1397 119
rect 75 153 109 187
rect 167 153 201 187
<< pdiffc >>
rect 167 493 201 527
rect 351 493 385 527
rect 535 493 569 527
rect 719 493 753 527
rect 903 493 937 527
rect 1363 493 1397 527
rect 1455 493 1489 527
rect 167 561 201 595
rect 351 561 385 595
rect 535 561 569 595
rect 719 561 753 595
rect 903 561 937 595
rect 1363 561 1397 595
rect 1455 561 1489 595
rect 167 629 201 663
rect 351 629 385 663
rect 535 629 569 663
rect 719 629 753 663
rect 903 629 937 663
rect 1041 629 1075 663
rect 1225 629 1259 663
rect 1363 629 1397 663
rect 1455 629 1489 663
<< polycont >>
rect 1133 221 1167 255
rect 1409 221 1443 255
rect 121 289 155 323
rect 259 357 293 391
rect 443 357 477 391
rect 627 357 661 391
rect 811 357 845 391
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
rect 1535 -17 1564 17
rect 75 17 109 85
rect 1225 17 1259 629
rect 1363 17 1397 85
rect 167 69 201 85
rect 903 69 937 85
rect 201 85 627 119
rect 765 85 903 119
rect 75 119 109 153
rect 167 119 201 153
rect 765 119 799 153
rect 903 119 937 221
rect 995 119 1029 153
rect 1363 119 1397 135
rect 351 153 799 187
rect 995 153 1167 187
rect 75 187 109 203
rect 167 187 201 203
rect 351 187 385 493
rect 719 187 753 493
rect 1133 187 1167 221
rect 903 221 983 255
rect 1117 221 1133 255
rect 1167 221 1183 255
rect 1351 221 1409 255
rect 1443 221 1459 255
rect 949 255 983 289
rect 1133 255 1167 289
rect 105 289 121 323
rect 155 289 167 323
rect 949 289 1075 323
rect 1041 323 1075 425
rect 259 341 293 357
rect 443 341 477 357
rect 627 341 661 357
rect 811 341 845 357
rect 243 357 259 391
rect 293 357 309 391
rect 427 357 443 391
rect 477 357 493 391
rect 611 357 627 391
rect 661 357 677 391
rect 795 357 811 391
rect 845 357 861 391
rect 1351 357 1397 391
rect 259 391 293 697
rect 443 391 477 697
rect 627 391 661 697
rect 811 391 845 697
rect 1363 391 1397 493
rect 1041 425 1133 459
rect 1041 459 1075 629
rect 1455 459 1489 493
rect 167 477 201 493
rect 535 477 569 493
rect 903 477 937 493
rect 167 527 201 561
rect 351 527 385 561
rect 535 527 569 561
rect 719 527 753 561
rect 903 527 937 561
rect 1363 527 1397 561
rect 1455 527 1489 561
rect 167 595 201 629
rect 351 595 385 629
rect 535 595 569 629
rect 719 595 753 629
rect 903 595 937 629
rect 1363 595 1397 629
rect 1455 595 1489 629
rect 167 663 201 799
rect 351 663 385 679
rect 535 663 569 799
rect 719 663 753 679
rect 903 663 937 799
rect 1041 663 1075 679
rect 1225 663 1259 679
rect 1363 663 1397 679
rect 1455 663 1489 679
rect 259 731 293 747
rect 443 731 477 747
rect 627 731 661 747
rect 811 731 845 747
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
rect 1535 799 1564 833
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
rect 627 85 661 119
rect 995 85 1029 119
rect 1317 221 1351 255
rect 167 289 201 323
rect 1133 289 1167 323
rect 1317 357 1351 391
rect 1133 425 1167 459
rect 1455 425 1489 459
rect 259 697 293 731
rect 443 697 477 731
rect 627 697 661 731
rect 811 697 845 731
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
<< metal1 >>
rect 0 -48 1564 -17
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
rect 1535 -17 1564 17
rect 0 17 1564 48
rect 615 79 673 85
rect 983 79 1041 85
rect 615 85 627 119
rect 661 85 673 88
rect 983 85 995 88
rect 1029 85 1041 119
rect 661 88 995 116
rect 661 116 673 119
rect 983 116 995 119
rect 615 119 673 125
rect 983 119 1041 125
rect 1305 215 1363 221
rect 1305 221 1317 224
rect 1351 221 1363 255
rect 1044 224 1317 252
rect 1044 252 1072 292
rect 1305 252 1317 255
rect 1305 255 1363 261
rect 155 283 213 289
rect 1121 283 1179 289
rect 155 289 167 323
rect 201 289 213 292
rect 1121 289 1133 323
rect 1167 289 1179 292
rect 201 292 1072 320
rect 1167 292 1348 320
rect 201 320 213 323
rect 1167 320 1179 323
rect 1320 320 1348 351
rect 155 323 213 329
rect 1121 323 1179 329
rect 1305 351 1363 357
rect 1305 357 1317 391
rect 1351 357 1363 391
rect 1305 391 1363 397
rect 1121 419 1179 425
rect 1443 419 1501 425
rect 1121 425 1133 459
rect 1167 425 1179 428
rect 1443 425 1455 428
rect 1489 425 1501 459
rect 1167 428 1455 456
rect 1167 456 1179 459
rect 1443 456 1455 459
rect 1121 459 1179 465
rect 1443 459 1501 465
rect 247 691 305 695
rect 431 691 489 695
rect 615 691 673 695
rect 799 691 857 695
rect 0 695 1564 697
rect 0 697 259 731
rect 293 697 443 731
rect 477 697 627 731
rect 661 697 811 731
rect 845 697 1564 731
rect 0 731 1564 733
rect 247 733 305 737
rect 431 733 489 737
rect 615 733 673 737
rect 799 733 857 737
rect 0 768 1564 799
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
rect 1535 799 1564 833
rect 0 833 1564 864
<< labels >>
flabel metal1 s 0 -48 1564 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 1564 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 1564 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 1564 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 1602 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 167 289 201 323 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 1393 221 1459 255 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel metal1 s 170 292 198 320 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 213 85 247 119 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 1363 477 1397 679 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 1117 221 1183 255 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel metal1 s 630 88 658 116 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel metal1 s 1136 292 1164 320 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1564 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
