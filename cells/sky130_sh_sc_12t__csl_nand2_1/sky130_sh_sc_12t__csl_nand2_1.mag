magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2154 854
<< pwell >>
rect 0 0 2116 312
<< scnmos >>
rect 123 72 153 272
rect 215 72 245 272
rect 445 72 475 272
rect 537 72 567 272
rect 767 72 797 272
rect 859 72 889 272
rect 1690 72 1990 156
<< scpmos >>
rect 962 476 1062 676
rect 1146 476 1246 676
rect 1330 476 1430 676
rect 1514 476 1614 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 85
rect 245 72 301 85
rect 389 72 445 85
rect 475 72 537 85
rect 567 72 623 85
rect 711 72 767 85
rect 797 72 859 85
rect 889 72 945 85
rect 1631 72 1690 85
rect 1990 72 2049 85
rect 67 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 215 119
rect 245 85 259 119
rect 293 85 301 119
rect 389 85 397 119
rect 431 85 445 119
rect 475 85 489 119
rect 523 85 537 119
rect 567 85 581 119
rect 615 85 623 119
rect 711 85 719 119
rect 753 85 767 119
rect 797 85 811 119
rect 845 85 859 119
rect 889 85 903 119
rect 937 85 945 119
rect 1631 85 1639 119
rect 1673 85 1690 119
rect 1990 85 2007 119
rect 2041 85 2049 119
rect 67 119 123 153
rect 153 119 215 153
rect 245 119 301 153
rect 389 119 445 153
rect 475 119 537 153
rect 567 119 623 153
rect 711 119 767 153
rect 797 119 859 153
rect 889 119 945 153
rect 1631 119 1690 156
rect 1990 119 2049 156
rect 67 153 75 187
rect 109 153 123 187
rect 153 153 167 187
rect 201 153 215 187
rect 245 153 259 187
rect 293 153 301 187
rect 389 153 397 187
rect 431 153 445 187
rect 475 153 489 187
rect 523 153 537 187
rect 567 153 581 187
rect 615 153 623 187
rect 711 153 719 187
rect 753 153 767 187
rect 797 153 811 187
rect 845 153 859 187
rect 889 153 903 187
rect 937 153 945 187
rect 67 187 123 221
rect 153 187 215 221
rect 245 187 301 221
rect 389 187 445 221
rect 475 187 537 221
rect 567 187 623 221
rect 711 187 767 221
rect 797 187 859 221
rect 889 187 945 221
rect 67 221 75 255
rect 109 221 123 255
rect 153 221 167 255
rect 201 221 215 255
rect 245 221 259 255
rect 293 221 301 255
rect 389 221 397 255
rect 431 221 445 255
rect 475 221 489 255
rect 523 221 537 255
rect 567 221 581 255
rect 615 221 623 255
rect 711 221 719 255
rect 753 221 767 255
rect 797 221 811 255
rect 845 221 859 255
rect 889 221 903 255
rect 937 221 945 255
rect 67 255 123 272
rect 153 255 215 272
rect 245 255 301 272
rect 389 255 445 272
rect 475 255 537 272
rect 567 255 623 272
rect 711 255 767 272
rect 797 255 859 272
rect 889 255 945 272
<< pdiff >>
rect 895 476 962 493
rect 1062 476 1146 493
rect 1246 476 1330 493
rect 1430 476 1514 493
rect 1614 476 1681 493
rect 895 493 903 527
rect 937 493 962 527
rect 1062 493 1087 527
rect 1121 493 1146 527
rect 1246 493 1271 527
rect 1305 493 1330 527
rect 1430 493 1455 527
rect 1489 493 1514 527
rect 1614 493 1639 527
rect 1673 493 1681 527
rect 895 527 962 561
rect 1062 527 1146 561
rect 1246 527 1330 561
rect 1430 527 1514 561
rect 1614 527 1681 561
rect 895 561 903 595
rect 937 561 962 595
rect 1062 561 1087 595
rect 1121 561 1146 595
rect 1246 561 1271 595
rect 1305 561 1330 595
rect 1430 561 1455 595
rect 1489 561 1514 595
rect 1614 561 1639 595
rect 1673 561 1681 595
rect 895 595 962 629
rect 1062 595 1146 629
rect 1246 595 1330 629
rect 1430 595 1514 629
rect 1614 595 1681 629
rect 895 629 903 663
rect 937 629 962 663
rect 1062 629 1087 663
rect 1121 629 1146 663
rect 1246 629 1271 663
rect 1305 629 1330 663
rect 1430 629 1455 663
rect 1489 629 1514 663
rect 1614 629 1639 663
rect 1673 629 1681 663
rect 895 663 962 676
rect 1062 663 1146 676
rect 1246 663 1330 676
rect 1430 663 1514 676
rect 1614 663 1681 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 445 46 475 72
rect 537 46 567 72
rect 767 46 797 72
rect 859 46 889 72
rect 1690 46 1990 72
rect 1690 156 1990 221
rect 1690 221 1823 255
rect 1857 221 1990 255
rect 1690 255 1990 271
rect 123 272 153 545
rect 215 272 245 341
rect 445 272 475 545
rect 537 272 567 341
rect 767 272 797 545
rect 859 272 889 341
rect 203 341 257 357
rect 525 341 579 357
rect 847 341 901 357
rect 962 341 1062 357
rect 1146 341 1246 357
rect 1330 341 1430 357
rect 1514 341 1614 357
rect 203 357 213 391
rect 247 357 257 391
rect 525 357 535 391
rect 569 357 579 391
rect 847 357 857 391
rect 891 357 901 391
rect 962 357 995 391
rect 1029 357 1062 391
rect 1146 357 1179 391
rect 1213 357 1246 391
rect 1330 357 1363 391
rect 1397 357 1430 391
rect 1514 357 1547 391
rect 1581 357 1614 391
rect 203 391 257 407
rect 525 391 579 407
rect 847 391 901 407
rect 962 391 1062 476
rect 1146 391 1246 476
rect 1330 391 1430 476
rect 1514 391 1614 476
rect 111 545 165 561
rect 433 545 487 561
rect 755 545 809 561
rect 111 561 121 595
rect 155 561 165 595
rect 433 561 443 595
rect 477 561 487 595
rect 755 561 765 595
rect 799 561 809 595
rect 111 595 165 611
rect 433 595 487 611
rect 755 595 809 611
rect 962 676 1062 702
rect 1146 676 1246 702
rect 1330 676 1430 702
rect 1514 676 1614 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 259 85 293 119
rect 397 85 431 119
rect 489 85 523 119
rect 581 85 615 119
rect 719 85 753 119
rect 811 85 845 119
rect 903 85 937 119
rect 1639 85 1673 119
rect 2007 85 2041 119
rect 75 153 109 187
rect 167 153 201 187
rect 259 153 293 187
rect 397 153 431 187
rect 489 153 523 187
rect 581 153 615 187
rect 719 153 753 187
rect 811 153 845 187
rect 903 153 937 187
rect 75 221 109 255
rect 167 221 201 255
rect 259 221 293 255
rect 397 221 431 255
rect 489 221 523 255
rect 581 221 615 255
rect 719 221 753 255
rect 811 221 845 255
rect 903 221 937 255
<< pdiffc >>
rect 903 493 937 527
rect 1087 493 1121 527
rect 1271 493 1305 527
rect 1455 493 1489 527
rect 1639 493 1673 527
rect 903 561 937 595
rect 1087 561 1121 595
rect 1271 561 1305 595
rect 1455 561 1489 595
rect 1639 561 1673 595
rect 903 629 937 663
rect 1087 629 1121 663
rect 1271 629 1305 663
rect 1455 629 1489 663
rect 1639 629 1673 663
<< polycont >>
rect 1823 221 1857 255
rect 213 357 247 391
rect 535 357 569 391
rect 857 357 891 391
rect 995 357 1029 391
rect 1179 357 1213 391
rect 1363 357 1397 391
rect 1547 357 1581 391
rect 121 561 155 595
rect 443 561 477 595
rect 765 561 799 595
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
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2116 17
rect 259 17 293 85
rect 581 17 615 85
rect 903 17 937 85
rect 2007 17 2041 85
rect 75 69 109 85
rect 167 69 201 85
rect 397 69 431 85
rect 489 69 523 85
rect 719 69 753 85
rect 811 69 845 85
rect 1639 69 1673 85
rect 63 85 75 119
rect 385 85 397 119
rect 707 85 719 119
rect 75 119 109 153
rect 167 119 201 153
rect 259 119 293 153
rect 397 119 431 153
rect 489 119 523 153
rect 581 119 615 153
rect 719 119 753 153
rect 811 119 845 153
rect 903 119 937 153
rect 1639 119 1673 221
rect 2007 119 2041 135
rect 75 187 109 221
rect 167 187 201 221
rect 259 187 293 221
rect 397 187 431 221
rect 489 187 523 221
rect 581 187 615 221
rect 719 187 753 221
rect 811 187 845 221
rect 903 187 937 221
rect 1639 221 1823 255
rect 1857 221 1873 255
rect 75 255 109 271
rect 167 255 201 289
rect 259 255 293 271
rect 397 255 431 271
rect 489 255 523 289
rect 581 255 615 271
rect 719 255 753 271
rect 811 255 845 289
rect 903 255 937 271
rect 1639 255 1673 425
rect 995 341 1029 357
rect 1179 341 1213 357
rect 1363 341 1397 357
rect 1547 341 1581 357
rect 197 357 213 391
rect 247 357 339 391
rect 519 357 535 391
rect 569 357 585 391
rect 811 357 857 391
rect 891 357 907 391
rect 979 357 995 391
rect 1029 357 1045 391
rect 1163 357 1179 391
rect 1213 357 1229 391
rect 1347 357 1363 391
rect 1397 357 1413 391
rect 1531 357 1547 391
rect 1581 357 1597 391
rect 305 391 339 425
rect 535 391 569 425
rect 811 391 845 425
rect 995 391 1029 697
rect 1179 391 1213 697
rect 1363 391 1397 697
rect 1547 391 1581 697
rect 305 425 627 459
rect 799 425 845 459
rect 903 459 937 493
rect 1271 459 1305 493
rect 1639 459 1673 493
rect 1087 477 1121 493
rect 1455 477 1489 493
rect 903 527 937 561
rect 1087 527 1121 561
rect 1271 527 1305 561
rect 1455 527 1489 561
rect 1639 527 1673 561
rect 105 561 121 595
rect 155 561 443 595
rect 477 561 765 595
rect 799 561 815 595
rect 903 595 937 629
rect 1087 595 1121 629
rect 1271 595 1305 629
rect 1455 595 1489 629
rect 1639 595 1673 629
rect 903 663 937 679
rect 1087 663 1121 799
rect 1271 663 1305 679
rect 1455 663 1489 799
rect 1639 663 1673 679
rect 995 731 1029 747
rect 1179 731 1213 747
rect 1363 731 1397 747
rect 1547 731 1581 747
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
rect 1719 799 1777 833
rect 1811 799 1869 833
rect 1903 799 1961 833
rect 1995 799 2053 833
rect 2087 799 2116 833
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
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 29 85 63 119
rect 351 85 385 119
rect 673 85 707 119
rect 167 289 201 323
rect 489 289 523 323
rect 811 289 845 323
rect 627 425 661 459
rect 765 425 799 459
rect 903 425 937 459
rect 1271 425 1305 459
rect 1639 425 1673 459
rect 995 697 1029 731
rect 1179 697 1213 731
rect 1363 697 1397 731
rect 1547 697 1581 731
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
rect 1777 799 1811 833
rect 1869 799 1903 833
rect 1961 799 1995 833
rect 2053 799 2087 833
<< metal1 >>
rect 0 -48 2116 -17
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
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2116 17
rect 0 17 2116 48
rect 17 79 75 85
rect 339 79 397 85
rect 661 79 719 85
rect 17 85 29 119
rect 63 85 75 88
rect 339 85 351 88
rect 385 85 397 88
rect 661 85 673 88
rect 707 85 719 88
rect 63 88 351 116
rect 385 88 673 116
rect 707 88 934 116
rect 63 116 75 119
rect 339 116 351 119
rect 385 116 397 119
rect 661 116 673 119
rect 707 116 719 119
rect 906 116 934 419
rect 17 119 75 125
rect 339 119 397 125
rect 661 119 719 125
rect 630 224 842 252
rect 630 252 658 292
rect 814 252 842 283
rect 155 283 213 289
rect 477 283 535 289
rect 799 283 857 289
rect 155 289 167 323
rect 201 289 213 292
rect 477 289 489 292
rect 523 289 535 292
rect 799 289 811 323
rect 845 289 857 323
rect 201 292 489 320
rect 523 292 658 320
rect 201 320 213 323
rect 477 320 489 323
rect 523 320 535 323
rect 155 323 213 329
rect 477 323 535 329
rect 799 323 857 329
rect 615 419 673 425
rect 753 419 811 425
rect 891 419 949 425
rect 1259 419 1317 425
rect 1627 419 1685 425
rect 615 425 627 459
rect 661 425 673 428
rect 753 425 765 428
rect 799 425 811 459
rect 891 425 903 459
rect 937 425 949 428
rect 1259 425 1271 428
rect 1305 425 1317 428
rect 1627 425 1639 428
rect 1673 425 1685 459
rect 661 428 765 456
rect 937 428 1271 456
rect 1305 428 1639 456
rect 661 456 673 459
rect 753 456 765 459
rect 937 456 949 459
rect 1259 456 1271 459
rect 1305 456 1317 459
rect 1627 456 1639 459
rect 615 459 673 465
rect 753 459 811 465
rect 891 459 949 465
rect 1259 459 1317 465
rect 1627 459 1685 465
rect 983 691 1041 695
rect 1167 691 1225 695
rect 1351 691 1409 695
rect 1535 691 1593 695
rect 0 695 2116 697
rect 0 697 995 731
rect 1029 697 1179 731
rect 1213 697 1363 731
rect 1397 697 1547 731
rect 1581 697 2116 731
rect 0 731 2116 733
rect 983 733 1041 737
rect 1167 733 1225 737
rect 1351 733 1409 737
rect 1535 733 1593 737
rect 0 768 2116 799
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
rect 1719 799 1777 833
rect 1811 799 1869 833
rect 1903 799 1961 833
rect 1995 799 2053 833
rect 2087 799 2116 833
rect 0 833 2116 864
<< labels >>
flabel metal1 s 0 -48 2116 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 2116 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 2116 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 2116 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 2154 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 167 561 201 595 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 259 357 293 391 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel locali s 841 357 907 391 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel metal1 s 630 428 658 456 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel locali s 29 85 63 119 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 397 69 431 271 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 719 69 753 271 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 1639 69 1673 135 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 903 477 937 679 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 1271 477 1305 679 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel metal1 s 32 88 60 116 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2116 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
