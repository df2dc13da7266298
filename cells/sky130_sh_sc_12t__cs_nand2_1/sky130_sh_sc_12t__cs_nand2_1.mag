magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1786 854
<< pwell >>
rect 0 0 1748 312
<< scnmos >>
rect 127 72 517 156
rect 721 72 751 200
rect 813 72 843 200
<< scpmos >>
rect 962 452 1062 676
rect 1146 452 1246 676
rect 1330 452 1430 676
rect 1514 452 1614 676
rect 629 508 659 676
rect 721 508 751 676
rect 283 592 361 676
<< ndiff >>
rect 67 72 127 85
rect 517 72 577 85
rect 665 72 721 85
rect 751 72 813 200
rect 843 72 899 85
rect 67 85 75 119
rect 109 85 127 119
rect 517 85 535 119
rect 569 85 577 119
rect 665 85 673 119
rect 707 85 721 119
rect 843 85 857 119
rect 891 85 899 119
rect 67 119 127 156
rect 517 119 577 156
rect 665 119 721 153
rect 843 119 899 153
rect 665 153 673 187
rect 707 153 721 187
rect 843 153 857 187
rect 891 153 899 187
rect 665 187 721 200
rect 843 187 899 200
<< pdiff >>
rect 895 452 962 493
rect 1062 452 1146 493
rect 1246 452 1330 493
rect 1430 452 1514 493
rect 1614 452 1681 493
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
rect 573 508 629 561
rect 659 508 721 561
rect 751 508 807 561
rect 895 527 962 561
rect 1062 527 1146 561
rect 1246 527 1330 561
rect 1430 527 1514 561
rect 1614 527 1681 561
rect 573 561 581 595
rect 615 561 629 595
rect 659 561 673 595
rect 707 561 721 595
rect 751 561 765 595
rect 799 561 807 595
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
rect 205 592 283 629
rect 361 592 439 629
rect 573 595 629 629
rect 659 595 721 629
rect 751 595 807 629
rect 895 595 962 629
rect 1062 595 1146 629
rect 1246 595 1330 629
rect 1430 595 1514 629
rect 1614 595 1681 629
rect 205 629 213 663
rect 247 629 283 663
rect 361 629 397 663
rect 431 629 439 663
rect 573 629 581 663
rect 615 629 629 663
rect 659 629 673 663
rect 707 629 721 663
rect 751 629 765 663
rect 799 629 807 663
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
rect 205 663 283 676
rect 361 663 439 676
rect 573 663 629 676
rect 659 663 721 676
rect 751 663 807 676
rect 895 663 962 676
rect 1062 663 1146 676
rect 1246 663 1330 676
rect 1430 663 1514 676
rect 1614 663 1681 676
<< poly >>
rect 127 46 517 72
rect 721 46 751 72
rect 813 46 843 72
rect 127 156 517 221
rect 721 200 751 273
rect 813 200 843 409
rect 127 221 305 238
rect 339 221 517 238
rect 283 238 305 255
rect 339 238 361 255
rect 283 255 361 592
rect 709 273 763 289
rect 709 289 719 323
rect 753 289 763 323
rect 709 323 763 339
rect 721 339 751 508
rect 962 341 1062 357
rect 1146 341 1246 357
rect 1330 341 1430 357
rect 1514 341 1614 357
rect 962 357 995 391
rect 1029 357 1062 391
rect 1146 357 1179 391
rect 1213 357 1246 391
rect 1330 357 1363 391
rect 1397 357 1430 391
rect 1514 357 1547 391
rect 1581 357 1614 391
rect 962 391 1062 452
rect 1146 391 1246 452
rect 1330 391 1430 452
rect 1514 391 1614 452
rect 617 409 671 425
rect 801 409 855 425
rect 617 425 627 459
rect 661 425 671 459
rect 801 425 811 459
rect 845 425 855 459
rect 617 459 671 475
rect 801 459 855 475
rect 629 475 659 508
rect 283 676 361 702
rect 629 676 659 702
rect 721 676 751 702
rect 962 676 1062 702
rect 1146 676 1246 702
rect 1330 676 1430 702
rect 1514 676 1614 702
<< ndiffc >>
rect 75 85 109 119
rect 535 85 569 119
rect 673 85 707 119
rect 857 85 891 119
rect 673 153 707 187
rect 857 153 891 187
<< pdiffc >>
rect 903 493 937 527
rect 1087 493 1121 527
rect 1271 493 1305 527
rect 1455 493 1489 527
rect 1639 493 1673 527
rect 581 561 615 595
rect 673 561 707 595
rect 765 561 799 595
rect 903 561 937 595
rect 1087 561 1121 595
rect 1271 561 1305 595
rect 1455 561 1489 595
rect 1639 561 1673 595
rect 213 629 247 663
rect 397 629 431 663
rect 581 629 615 663
rect 673 629 707 663
rect 765 629 799 663
rect 903 629 937 663
rect 1087 629 1121 663
rect 1271 629 1305 663
rect 1455 629 1489 663
rect 1639 629 1673 663
<< polycont >>
rect 305 221 339 255
rect 719 289 753 323
rect 995 357 1029 391
rect 1179 357 1213 391
rect 1363 357 1397 391
rect 1547 357 1581 391
rect 627 425 661 459
rect 811 425 845 459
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
rect 75 17 109 85
rect 213 17 247 629
rect 857 17 891 85
rect 535 69 569 85
rect 673 69 707 85
rect 75 119 109 135
rect 535 119 569 289
rect 673 119 707 153
rect 857 119 891 153
rect 673 187 707 221
rect 857 187 891 203
rect 289 221 305 255
rect 339 221 443 255
rect 489 289 569 323
rect 703 289 719 323
rect 753 289 799 323
rect 489 323 523 561
rect 765 323 799 391
rect 995 341 1029 357
rect 1179 341 1213 357
rect 1363 341 1397 357
rect 1547 341 1581 357
rect 979 357 995 391
rect 1029 357 1045 391
rect 1163 357 1179 391
rect 1213 357 1229 391
rect 1347 357 1363 391
rect 1397 357 1413 391
rect 1531 357 1547 391
rect 1581 357 1597 391
rect 995 391 1029 697
rect 1179 391 1213 697
rect 1363 391 1397 697
rect 1547 391 1581 697
rect 581 425 627 459
rect 661 425 811 459
rect 845 425 861 459
rect 1087 459 1121 493
rect 1455 459 1489 493
rect 903 477 937 493
rect 1271 477 1305 493
rect 1639 477 1673 493
rect 673 527 707 561
rect 903 527 937 561
rect 1087 527 1121 561
rect 1271 527 1305 561
rect 1455 527 1489 561
rect 1639 527 1673 561
rect 581 545 615 561
rect 765 545 799 561
rect 489 561 535 595
rect 569 561 581 595
rect 799 561 811 595
rect 489 595 523 629
rect 581 595 615 629
rect 673 595 707 629
rect 765 595 799 629
rect 903 595 937 629
rect 1087 595 1121 629
rect 1271 595 1305 629
rect 1455 595 1489 629
rect 1639 595 1673 629
rect 397 613 431 629
rect 431 629 523 663
rect 213 663 247 679
rect 397 663 431 679
rect 581 663 615 679
rect 673 663 707 679
rect 765 663 799 679
rect 903 663 937 799
rect 1087 663 1121 679
rect 1271 663 1305 799
rect 1455 663 1489 679
rect 1639 663 1673 799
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
rect 443 221 477 255
rect 673 221 707 255
rect 1087 425 1121 459
rect 1455 425 1489 459
rect 673 493 707 527
rect 535 561 569 595
rect 811 561 845 595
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
rect 431 215 489 221
rect 661 215 719 221
rect 431 221 443 255
rect 477 221 489 224
rect 661 221 673 224
rect 707 221 719 255
rect 477 224 673 252
rect 477 252 489 255
rect 661 252 673 255
rect 431 255 489 261
rect 661 255 719 261
rect 676 261 704 487
rect 1075 419 1133 425
rect 1443 419 1501 425
rect 1075 425 1087 459
rect 1121 425 1133 428
rect 1443 425 1455 428
rect 1489 425 1501 459
rect 1121 428 1455 456
rect 1121 456 1133 459
rect 1443 456 1455 459
rect 1075 459 1133 465
rect 1443 459 1501 465
rect 1090 465 1118 564
rect 661 487 719 493
rect 661 493 673 527
rect 707 493 719 527
rect 661 527 719 533
rect 523 555 581 561
rect 799 555 857 561
rect 523 561 535 595
rect 569 561 581 564
rect 799 561 811 564
rect 845 561 857 564
rect 569 564 811 592
rect 845 564 1118 592
rect 569 592 581 595
rect 799 592 811 595
rect 845 592 857 595
rect 523 595 581 601
rect 799 595 857 601
rect 983 691 1041 695
rect 1167 691 1225 695
rect 1351 691 1409 695
rect 1535 691 1593 695
rect 0 695 1748 697
rect 0 697 995 731
rect 1029 697 1179 731
rect 1213 697 1363 731
rect 1397 697 1547 731
rect 1581 697 1748 731
rect 0 731 1748 733
rect 983 733 1041 737
rect 1167 733 1225 737
rect 1351 733 1409 737
rect 1535 733 1593 737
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
flabel locali s 765 289 799 323 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 581 425 615 459 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel locali s 351 221 385 255 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 673 69 707 203 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 673 545 707 679 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel metal1 s 446 224 474 252 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1748 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
