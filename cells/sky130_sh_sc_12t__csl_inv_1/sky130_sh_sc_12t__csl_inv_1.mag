magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1510 854
<< pwell >>
rect 0 0 1472 312
<< scnmos >>
rect 126 72 426 156
rect 1227 72 1257 272
rect 1319 72 1349 272
<< scpmos >>
rect 502 476 602 676
rect 686 476 786 676
rect 870 476 970 676
rect 1054 476 1154 676
<< ndiff >>
rect 67 72 126 85
rect 426 72 485 85
rect 1171 72 1227 85
rect 1257 72 1319 85
rect 1349 72 1405 85
rect 67 85 75 119
rect 109 85 126 119
rect 426 85 443 119
rect 477 85 485 119
rect 1171 85 1179 119
rect 1213 85 1227 119
rect 1257 85 1271 119
rect 1305 85 1319 119
rect 1349 85 1363 119
rect 1397 85 1405 119
rect 67 119 126 156
rect 426 119 485 156
rect 1171 119 1227 153
rect 1257 119 1319 153
rect 1349 119 1405 153
rect 1171 153 1179 187
rect 1213 153 1227 187
rect 1257 153 1271 187
rect 1305 153 1319 187
rect 1349 153 1363 187
rect 1397 153 1405 187
rect 1171 187 1227 221
rect 1257 187 1319 221
rect 1349 187 1405 221
rect 1171 221 1179 255
rect 1213 221 1227 255
rect 1257 221 1271 255
rect 1305 221 1319 255
rect 1349 221 1363 255
rect 1397 221 1405 255
rect 1171 255 1227 272
rect 1257 255 1319 272
rect 1349 255 1405 272
<< pdiff >>
rect 435 476 502 493
rect 602 476 686 493
rect 786 476 870 493
rect 970 476 1054 493
rect 1154 476 1221 493
rect 435 493 443 527
rect 477 493 502 527
rect 602 493 627 527
rect 661 493 686 527
rect 786 493 811 527
rect 845 493 870 527
rect 970 493 995 527
rect 1029 493 1054 527
rect 1154 493 1179 527
rect 1213 493 1221 527
rect 435 527 502 561
rect 602 527 686 561
rect 786 527 870 561
rect 970 527 1054 561
rect 1154 527 1221 561
rect 435 561 443 595
rect 477 561 502 595
rect 602 561 627 595
rect 661 561 686 595
rect 786 561 811 595
rect 845 561 870 595
rect 970 561 995 595
rect 1029 561 1054 595
rect 1154 561 1179 595
rect 1213 561 1221 595
rect 435 595 502 629
rect 602 595 686 629
rect 786 595 870 629
rect 970 595 1054 629
rect 1154 595 1221 629
rect 435 629 443 663
rect 477 629 502 663
rect 602 629 627 663
rect 661 629 686 663
rect 786 629 811 663
rect 845 629 870 663
rect 970 629 995 663
rect 1029 629 1054 663
rect 1154 629 1179 663
rect 1213 629 1221 663
rect 435 663 502 676
rect 602 663 686 676
rect 786 663 870 676
rect 970 663 1054 676
rect 1154 663 1221 676
<< poly >>
rect 126 46 426 72
rect 1227 46 1257 72
rect 1319 46 1349 72
rect 126 156 426 221
rect 126 221 259 255
rect 293 221 426 255
rect 126 255 426 271
rect 1227 272 1257 341
rect 1319 272 1349 477
rect 502 341 602 357
rect 686 341 786 357
rect 870 341 970 357
rect 1054 341 1154 357
rect 1215 341 1269 357
rect 502 357 535 391
rect 569 357 602 391
rect 686 357 719 391
rect 753 357 786 391
rect 870 357 903 391
rect 937 357 970 391
rect 1054 357 1087 391
rect 1121 357 1154 391
rect 1215 357 1225 391
rect 1259 357 1269 391
rect 502 391 602 476
rect 686 391 786 476
rect 870 391 970 476
rect 1054 391 1154 476
rect 1215 391 1269 407
rect 1307 477 1361 493
rect 1307 493 1317 527
rect 1351 493 1361 527
rect 1307 527 1361 543
rect 502 676 602 702
rect 686 676 786 702
rect 870 676 970 702
rect 1054 676 1154 702
<< ndiffc >>
rect 75 85 109 119
rect 443 85 477 119
rect 1179 85 1213 119
rect 1271 85 1305 119
rect 1363 85 1397 119
rect 1179 153 1213 187
rect 1271 153 1305 187
rect 1363 153 1397 187
rect 1179 221 1213 255
rect 1271 221 1305 255
rect 1363 221 1397 255
<< pdiffc >>
rect 443 493 477 527
rect 627 493 661 527
rect 811 493 845 527
rect 995 493 1029 527
rect 1179 493 1213 527
rect 443 561 477 595
rect 627 561 661 595
rect 811 561 845 595
rect 995 561 1029 595
rect 1179 561 1213 595
rect 443 629 477 663
rect 627 629 661 663
rect 811 629 845 663
rect 995 629 1029 663
rect 1179 629 1213 663
<< polycont >>
rect 259 221 293 255
rect 535 357 569 391
rect 719 357 753 391
rect 903 357 937 391
rect 1087 357 1121 391
rect 1225 357 1259 391
rect 1317 493 1351 527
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
rect 1179 17 1213 85
rect 1363 17 1397 85
rect 443 69 477 85
rect 1271 69 1305 85
rect 259 85 443 119
rect 477 85 661 119
rect 75 119 109 135
rect 259 119 293 221
rect 443 119 477 135
rect 627 119 661 221
rect 1179 119 1213 153
rect 1271 119 1305 153
rect 1363 119 1397 153
rect 1179 187 1213 221
rect 1271 187 1305 221
rect 1363 187 1397 221
rect 243 221 259 255
rect 293 221 309 255
rect 627 221 1029 255
rect 627 255 661 493
rect 995 255 1029 289
rect 1179 255 1213 271
rect 1271 255 1305 289
rect 1363 255 1397 271
rect 995 323 1029 493
rect 535 341 569 357
rect 719 341 753 357
rect 903 341 937 357
rect 1087 341 1121 357
rect 519 357 535 391
rect 569 357 585 391
rect 703 357 719 391
rect 753 357 769 391
rect 887 357 903 391
rect 937 357 953 391
rect 1071 357 1087 391
rect 1121 357 1137 391
rect 1179 357 1225 391
rect 1259 357 1351 391
rect 535 391 569 697
rect 719 391 753 697
rect 903 391 937 697
rect 1087 391 1121 697
rect 1317 391 1351 493
rect 443 477 477 493
rect 811 477 845 493
rect 1179 477 1213 493
rect 1301 493 1317 527
rect 1351 493 1367 527
rect 443 527 477 561
rect 627 527 661 561
rect 811 527 845 561
rect 995 527 1029 561
rect 1179 527 1213 561
rect 443 595 477 629
rect 627 595 661 629
rect 811 595 845 629
rect 995 595 1029 629
rect 1179 595 1213 629
rect 443 663 477 799
rect 627 663 661 679
rect 811 663 845 799
rect 995 663 1029 679
rect 1179 663 1213 799
rect 535 731 569 747
rect 719 731 753 747
rect 903 731 937 747
rect 1087 731 1121 747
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
rect 995 289 1029 323
rect 1271 289 1305 323
rect 535 697 569 731
rect 719 697 753 731
rect 903 697 937 731
rect 1087 697 1121 731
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
rect 983 283 1041 289
rect 1259 283 1317 289
rect 983 289 995 323
rect 1029 289 1041 292
rect 1259 289 1271 292
rect 1305 289 1317 323
rect 1029 292 1271 320
rect 1029 320 1041 323
rect 1259 320 1271 323
rect 983 323 1041 329
rect 1259 323 1317 329
rect 523 691 581 695
rect 707 691 765 695
rect 891 691 949 695
rect 1075 691 1133 695
rect 0 695 1472 697
rect 0 697 535 731
rect 569 697 719 731
rect 753 697 903 731
rect 937 697 1087 731
rect 1121 697 1472 731
rect 0 731 1472 733
rect 523 733 581 737
rect 707 733 765 737
rect 891 733 949 737
rect 1075 733 1133 737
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
flabel locali s 1179 357 1213 391 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 259 85 293 119 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 1271 69 1305 271 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel metal1 s 998 292 1026 320 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
