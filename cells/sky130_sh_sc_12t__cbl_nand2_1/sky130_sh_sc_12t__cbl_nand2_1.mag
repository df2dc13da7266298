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
rect 491 72 521 156
rect 859 72 889 272
rect 951 72 981 272
rect 1043 72 1073 272
rect 1135 72 1165 272
rect 1227 72 1257 272
rect 1319 72 1349 272
<< scpmos >>
rect 491 592 521 676
rect 580 592 800 676
<< ndiff >>
rect 67 72 126 85
rect 426 72 491 85
rect 521 72 577 85
rect 803 72 859 85
rect 889 72 951 85
rect 981 72 1043 85
rect 1073 72 1135 85
rect 1165 72 1227 85
rect 1257 72 1319 85
rect 1349 72 1405 85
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
rect 1029 85 1043 119
rect 1073 85 1087 119
rect 1121 85 1135 119
rect 1165 85 1179 119
rect 1213 85 1227 119
rect 1257 85 1271 119
rect 1305 85 1319 119
rect 1349 85 1363 119
rect 1397 85 1405 119
rect 67 119 126 156
rect 426 119 491 156
rect 521 119 577 156
rect 803 119 859 153
rect 889 119 951 153
rect 981 119 1043 153
rect 1073 119 1135 153
rect 1165 119 1227 153
rect 1257 119 1319 153
rect 1349 119 1405 153
rect 803 153 811 187
rect 845 153 859 187
rect 889 153 903 187
rect 937 153 951 187
rect 981 153 995 187
rect 1029 153 1043 187
rect 1073 153 1087 187
rect 1121 153 1135 187
rect 1165 153 1179 187
rect 1213 153 1227 187
rect 1257 153 1271 187
rect 1305 153 1319 187
rect 1349 153 1363 187
rect 1397 153 1405 187
rect 803 187 859 221
rect 889 187 951 221
rect 981 187 1043 221
rect 1073 187 1135 221
rect 1165 187 1227 221
rect 1257 187 1319 221
rect 1349 187 1405 221
rect 803 221 811 255
rect 845 221 859 255
rect 889 221 903 255
rect 937 221 951 255
rect 981 221 995 255
rect 1029 221 1043 255
rect 1073 221 1087 255
rect 1121 221 1135 255
rect 1165 221 1179 255
rect 1213 221 1227 255
rect 1257 221 1271 255
rect 1305 221 1319 255
rect 1349 221 1363 255
rect 1397 221 1405 255
rect 803 255 859 272
rect 889 255 951 272
rect 981 255 1043 272
rect 1073 255 1135 272
rect 1165 255 1227 272
rect 1257 255 1319 272
rect 1349 255 1405 272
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
rect 1043 46 1073 72
rect 1135 46 1165 72
rect 1227 46 1257 72
rect 1319 46 1349 72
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
rect 859 272 889 341
rect 951 272 981 477
rect 1043 272 1073 341
rect 1135 272 1165 545
rect 1227 272 1257 409
rect 1319 272 1349 545
rect 847 341 901 357
rect 1031 341 1085 357
rect 847 357 857 391
rect 891 357 901 391
rect 1031 357 1041 391
rect 1075 357 1085 391
rect 847 391 901 407
rect 1031 391 1085 407
rect 1215 409 1269 425
rect 1215 425 1225 459
rect 1259 425 1269 459
rect 1215 459 1269 475
rect 580 477 800 493
rect 939 477 993 493
rect 580 493 673 527
rect 707 493 800 527
rect 939 493 949 527
rect 983 493 993 527
rect 580 527 800 592
rect 939 527 993 543
rect 1123 545 1177 561
rect 1307 545 1361 561
rect 1123 561 1133 595
rect 1167 561 1177 595
rect 1307 561 1317 595
rect 1351 561 1361 595
rect 1123 595 1177 611
rect 1307 595 1361 611
rect 491 676 521 702
rect 580 676 800 702
<< ndiffc >>
rect 75 85 109 119
rect 443 85 477 119
rect 535 85 569 119
rect 811 85 845 119
rect 903 85 937 119
rect 995 85 1029 119
rect 1087 85 1121 119
rect 1179 85 1213 119
rect 1271 85 1305 119
rect 1363 85 1397 119
rect 811 153 845 187
rect 903 153 937 187
rect 995 153 1029 187
rect 1087 153 1121 187
rect 1179 153 1213 187
rect 1271 153 1305 187
rect 1363 153 1397 187
rect 811 221 845 255
rect 903 221 937 255
rect 995 221 1029 255
rect 1087 221 1121 255
rect 1179 221 1213 255
rect 1271 221 1305 255
rect 1363 221 1397 255
<< pdiffc >>
rect 443 629 477 663
rect 535 629 569 663
rect 811 629 845 663
<< polycont >>
rect 259 221 293 255
rect 489 221 523 255
rect 857 357 891 391
rect 1041 357 1075 391
rect 1225 425 1259 459
rect 673 493 707 527
rect 949 493 983 527
rect 1133 561 1167 595
rect 1317 561 1351 595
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
rect 443 17 477 85
rect 1179 17 1213 85
rect 1363 17 1397 85
rect 75 69 109 85
rect 535 69 569 85
rect 811 69 845 85
rect 903 69 937 85
rect 995 69 1029 85
rect 1087 69 1121 85
rect 1271 69 1305 85
rect 109 85 293 119
rect 569 85 581 119
rect 75 119 109 135
rect 259 119 293 221
rect 443 119 477 135
rect 535 119 569 135
rect 811 119 845 153
rect 903 119 937 153
rect 995 119 1029 153
rect 1087 119 1121 153
rect 1179 119 1213 153
rect 1271 119 1305 153
rect 1363 119 1397 153
rect 811 187 845 221
rect 903 187 937 221
rect 995 187 1029 221
rect 1087 187 1121 221
rect 1179 187 1213 221
rect 1271 187 1305 221
rect 1363 187 1397 221
rect 243 221 259 255
rect 293 221 431 255
rect 473 221 489 255
rect 523 221 539 255
rect 753 221 811 255
rect 397 255 431 289
rect 489 255 523 493
rect 581 255 615 289
rect 811 255 845 271
rect 903 255 937 289
rect 995 255 1029 289
rect 1087 255 1121 289
rect 1179 255 1213 271
rect 1271 255 1305 289
rect 1363 255 1397 271
rect 581 289 661 323
rect 627 323 661 425
rect 753 357 799 391
rect 841 357 857 391
rect 891 357 1041 391
rect 1075 357 1091 391
rect 765 391 799 425
rect 949 391 983 425
rect 627 425 707 459
rect 765 425 845 459
rect 903 425 983 459
rect 1209 425 1225 459
rect 1259 425 1275 459
rect 673 459 707 493
rect 811 459 845 629
rect 949 459 983 493
rect 1225 459 1259 561
rect 443 493 523 527
rect 657 493 673 527
rect 707 493 723 527
rect 933 493 949 527
rect 983 493 999 527
rect 443 527 477 629
rect 1117 561 1133 595
rect 1167 561 1317 595
rect 1351 561 1367 595
rect 535 613 569 629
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
rect 581 85 615 119
rect 581 221 615 255
rect 719 221 753 255
rect 397 289 431 323
rect 903 289 937 323
rect 995 289 1029 323
rect 1087 289 1121 323
rect 1271 289 1305 323
rect 719 357 753 391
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
rect 569 79 627 85
rect 569 85 581 119
rect 615 85 627 119
rect 569 119 627 125
rect 584 125 612 215
rect 569 215 627 221
rect 707 215 765 221
rect 569 221 581 255
rect 615 221 627 255
rect 707 221 719 255
rect 753 221 765 224
rect 753 224 1026 252
rect 753 252 765 255
rect 998 252 1026 283
rect 569 255 627 261
rect 707 255 765 261
rect 722 261 750 292
rect 385 283 443 289
rect 891 283 949 289
rect 983 283 1041 289
rect 1075 283 1133 289
rect 1259 283 1317 289
rect 385 289 397 323
rect 431 289 443 292
rect 891 289 903 323
rect 937 289 949 323
rect 983 289 995 323
rect 1029 289 1041 323
rect 1075 289 1087 323
rect 1121 289 1133 292
rect 1259 289 1271 292
rect 1305 289 1317 323
rect 431 292 750 320
rect 1121 292 1271 320
rect 431 320 443 323
rect 722 320 750 351
rect 1121 320 1133 323
rect 1259 320 1271 323
rect 385 323 443 329
rect 891 323 949 329
rect 983 323 1041 329
rect 1075 323 1133 329
rect 1259 323 1317 329
rect 906 329 934 360
rect 1090 329 1118 360
rect 707 351 765 357
rect 707 357 719 391
rect 753 357 765 391
rect 906 360 1118 388
rect 707 391 765 397
rect 0 695 1472 733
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
flabel locali s 903 425 937 459 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 1179 561 1213 595 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel locali s 121 85 155 119 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 811 69 845 271 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 995 69 1029 271 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 811 613 845 679 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel metal1 s 400 292 428 320 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
