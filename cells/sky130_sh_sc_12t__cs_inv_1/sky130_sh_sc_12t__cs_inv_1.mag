magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1602 854
<< pwell >>
rect 0 0 1564 312
<< scnmos >>
rect 219 72 609 156
rect 1411 72 1441 202
<< scpmos >>
rect 686 452 786 676
rect 870 452 970 676
rect 1054 452 1154 676
rect 1238 452 1338 676
rect 123 476 153 676
rect 374 592 454 676
<< ndiff >>
rect 159 72 219 85
rect 609 72 669 85
rect 1355 72 1411 85
rect 1441 72 1497 85
rect 159 85 167 119
rect 201 85 219 119
rect 609 85 627 119
rect 661 85 669 119
rect 1355 85 1363 119
rect 1397 85 1411 119
rect 1441 85 1455 119
rect 1489 85 1497 119
rect 159 119 219 156
rect 609 119 669 156
rect 1355 119 1411 153
rect 1441 119 1497 153
rect 1355 153 1363 187
rect 1397 153 1411 187
rect 1441 153 1455 187
rect 1489 153 1497 187
rect 1355 187 1411 202
rect 1441 187 1497 202
<< pdiff >>
rect 619 452 686 493
rect 786 452 870 493
rect 970 452 1054 493
rect 1154 452 1238 493
rect 1338 452 1405 493
rect 67 476 123 493
rect 153 476 209 493
rect 67 493 75 527
rect 109 493 123 527
rect 153 493 167 527
rect 201 493 209 527
rect 619 493 627 527
rect 661 493 686 527
rect 786 493 811 527
rect 845 493 870 527
rect 970 493 995 527
rect 1029 493 1054 527
rect 1154 493 1179 527
rect 1213 493 1238 527
rect 1338 493 1363 527
rect 1397 493 1405 527
rect 67 527 123 561
rect 153 527 209 561
rect 619 527 686 561
rect 786 527 870 561
rect 970 527 1054 561
rect 1154 527 1238 561
rect 1338 527 1405 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 209 595
rect 619 561 627 595
rect 661 561 686 595
rect 786 561 811 595
rect 845 561 870 595
rect 970 561 995 595
rect 1029 561 1054 595
rect 1154 561 1179 595
rect 1213 561 1238 595
rect 1338 561 1363 595
rect 1397 561 1405 595
rect 297 592 374 629
rect 454 592 531 629
rect 67 595 123 629
rect 153 595 209 629
rect 619 595 686 629
rect 786 595 870 629
rect 970 595 1054 629
rect 1154 595 1238 629
rect 1338 595 1405 629
rect 67 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 209 663
rect 297 629 305 663
rect 339 629 374 663
rect 454 629 489 663
rect 523 629 531 663
rect 619 629 627 663
rect 661 629 686 663
rect 786 629 811 663
rect 845 629 870 663
rect 970 629 995 663
rect 1029 629 1054 663
rect 1154 629 1179 663
rect 1213 629 1238 663
rect 1338 629 1363 663
rect 1397 629 1405 663
rect 67 663 123 676
rect 153 663 209 676
rect 297 663 374 676
rect 454 663 531 676
rect 619 663 686 676
rect 786 663 870 676
rect 970 663 1054 676
rect 1154 663 1238 676
rect 1338 663 1405 676
<< poly >>
rect 219 46 609 72
rect 1411 46 1441 72
rect 219 156 609 289
rect 1411 202 1441 273
rect 111 205 165 221
rect 111 221 121 255
rect 155 221 165 255
rect 111 255 165 271
rect 123 271 153 476
rect 1399 273 1453 289
rect 219 289 397 306
rect 431 289 609 306
rect 1399 289 1409 323
rect 1443 289 1453 323
rect 374 306 397 323
rect 431 306 454 323
rect 374 323 454 592
rect 1399 323 1453 339
rect 686 341 786 357
rect 870 341 970 357
rect 1054 341 1154 357
rect 1238 341 1338 357
rect 686 357 719 391
rect 753 357 786 391
rect 870 357 903 391
rect 937 357 970 391
rect 1054 357 1087 391
rect 1121 357 1154 391
rect 1238 357 1271 391
rect 1305 357 1338 391
rect 686 391 786 452
rect 870 391 970 452
rect 1054 391 1154 452
rect 1238 391 1338 452
rect 123 676 153 702
rect 374 676 454 702
rect 686 676 786 702
rect 870 676 970 702
rect 1054 676 1154 702
rect 1238 676 1338 702
<< ndiffc >>
rect 167 85 201 119
rect 627 85 661 119
rect 1363 85 1397 119
rect 1455 85 1489 119
rect 1363 153 1397 187
rect 1455 153 1489 187
<< pdiffc >>
rect 75 493 109 527
rect 167 493 201 527
rect 627 493 661 527
rect 811 493 845 527
rect 995 493 1029 527
rect 1179 493 1213 527
rect 1363 493 1397 527
rect 75 561 109 595
rect 167 561 201 595
rect 627 561 661 595
rect 811 561 845 595
rect 995 561 1029 595
rect 1179 561 1213 595
rect 1363 561 1397 595
rect 75 629 109 663
rect 167 629 201 663
rect 305 629 339 663
rect 489 629 523 663
rect 627 629 661 663
rect 811 629 845 663
rect 995 629 1029 663
rect 1179 629 1213 663
rect 1363 629 1397 663
<< polycont >>
rect 121 221 155 255
rect 397 289 431 323
rect 1409 289 1443 323
rect 719 357 753 391
rect 903 357 937 391
rect 1087 357 1121 391
rect 1271 357 1305 391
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
rect 167 17 201 85
rect 305 17 339 629
rect 1455 17 1489 85
rect 627 69 661 85
rect 1363 69 1397 85
rect 937 85 1363 119
rect 167 119 201 135
rect 535 119 569 153
rect 627 119 661 153
rect 1363 119 1397 153
rect 1455 119 1489 153
rect 397 153 569 187
rect 627 153 1213 187
rect 397 187 431 289
rect 627 187 661 221
rect 811 187 845 493
rect 1179 187 1213 493
rect 1363 187 1397 203
rect 1455 187 1489 203
rect 105 221 121 255
rect 155 221 213 255
rect 581 221 661 255
rect 581 255 615 289
rect 381 289 397 323
rect 431 289 447 323
rect 489 289 615 323
rect 1397 289 1409 323
rect 1443 289 1459 323
rect 397 323 431 357
rect 489 323 523 493
rect 719 341 753 357
rect 903 341 937 357
rect 1087 341 1121 357
rect 1271 341 1305 357
rect 75 357 213 391
rect 703 357 719 391
rect 753 357 769 391
rect 887 357 903 391
rect 937 357 953 391
rect 1071 357 1087 391
rect 1121 357 1137 391
rect 1255 357 1271 391
rect 1305 357 1321 391
rect 75 391 109 493
rect 719 391 753 697
rect 903 391 937 697
rect 1087 391 1121 697
rect 1271 391 1305 697
rect 167 477 201 493
rect 627 477 661 493
rect 995 477 1029 493
rect 1363 477 1397 493
rect 201 493 213 527
rect 431 493 523 527
rect 75 527 109 561
rect 167 527 201 561
rect 489 527 523 629
rect 627 527 661 561
rect 811 527 845 561
rect 995 527 1029 561
rect 1179 527 1213 561
rect 1363 527 1397 561
rect 75 595 109 629
rect 167 595 201 629
rect 627 595 661 629
rect 811 595 845 629
rect 995 595 1029 629
rect 1179 595 1213 629
rect 1363 595 1397 629
rect 75 663 109 679
rect 167 663 201 679
rect 305 663 339 679
rect 489 663 523 679
rect 627 663 661 799
rect 811 663 845 679
rect 995 663 1029 799
rect 1179 663 1213 679
rect 1363 663 1397 799
rect 719 731 753 747
rect 903 731 937 747
rect 1087 731 1121 747
rect 1271 731 1305 747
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
rect 535 85 569 119
rect 903 85 937 119
rect 213 221 247 255
rect 1363 289 1397 323
rect 213 357 247 391
rect 397 357 431 391
rect 213 493 247 527
rect 397 493 431 527
rect 719 697 753 731
rect 903 697 937 731
rect 1087 697 1121 731
rect 1271 697 1305 731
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
rect 523 79 581 85
rect 891 79 949 85
rect 523 85 535 119
rect 569 85 581 88
rect 891 85 903 88
rect 937 85 949 119
rect 569 88 903 116
rect 569 116 581 119
rect 891 116 903 119
rect 523 119 581 125
rect 891 119 949 125
rect 201 215 259 221
rect 201 221 213 255
rect 247 221 259 224
rect 247 224 1394 252
rect 247 252 259 255
rect 1366 252 1394 283
rect 201 255 259 261
rect 1351 283 1409 289
rect 1351 289 1363 323
rect 1397 289 1409 323
rect 1351 323 1409 329
rect 201 351 259 357
rect 385 351 443 357
rect 201 357 213 391
rect 247 357 259 360
rect 385 357 397 360
rect 431 357 443 391
rect 247 360 397 388
rect 247 388 259 391
rect 385 388 397 391
rect 201 391 259 397
rect 385 391 443 397
rect 201 487 259 493
rect 385 487 443 493
rect 201 493 213 527
rect 247 493 259 496
rect 385 493 397 496
rect 431 493 443 527
rect 247 496 397 524
rect 247 524 259 527
rect 385 524 397 527
rect 201 527 259 533
rect 385 527 443 533
rect 707 691 765 695
rect 891 691 949 695
rect 1075 691 1133 695
rect 1259 691 1317 695
rect 0 695 1564 697
rect 0 697 719 731
rect 753 697 903 731
rect 937 697 1087 731
rect 1121 697 1271 731
rect 1305 697 1564 731
rect 0 731 1564 733
rect 707 733 765 737
rect 891 733 949 737
rect 1075 733 1133 737
rect 1259 733 1317 737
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
flabel locali s 213 221 247 255 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 1393 289 1459 323 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel metal1 s 216 224 244 252 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 75 357 109 391 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 1363 69 1397 203 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 381 289 447 323 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel metal1 s 216 360 244 388 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel metal1 s 538 88 566 116 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1564 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
