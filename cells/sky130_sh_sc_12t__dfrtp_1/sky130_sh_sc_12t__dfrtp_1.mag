magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2154 854
<< pwell >>
rect 0 0 2116 312
<< scnmos >>
rect 123 72 153 156
rect 215 72 245 156
rect 445 72 475 156
rect 537 72 567 156
rect 629 72 659 156
rect 905 72 935 200
rect 997 72 1027 200
rect 1273 72 1303 156
rect 1365 72 1395 156
rect 1457 72 1487 156
rect 1549 72 1579 156
rect 1641 72 1671 156
rect 1963 72 1993 200
<< scpmos >>
rect 1963 508 1993 676
rect 123 548 153 676
rect 215 548 245 676
rect 1733 548 1763 676
rect 537 592 567 676
rect 629 592 659 676
rect 721 592 751 676
rect 813 592 843 676
rect 1089 592 1119 676
rect 1181 592 1211 676
rect 1273 592 1303 676
rect 1365 592 1395 676
rect 1457 592 1487 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 85
rect 245 72 301 85
rect 389 72 445 85
rect 475 72 537 85
rect 567 72 629 85
rect 659 72 715 85
rect 849 72 905 85
rect 935 72 997 200
rect 1027 72 1083 85
rect 1217 72 1273 85
rect 1303 72 1365 85
rect 1395 72 1457 85
rect 1487 72 1549 156
rect 1579 72 1641 85
rect 1671 72 1727 85
rect 1907 72 1963 85
rect 1993 72 2049 85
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
rect 615 85 629 119
rect 659 85 673 119
rect 707 85 715 119
rect 849 85 857 119
rect 891 85 905 119
rect 1027 85 1041 119
rect 1075 85 1083 119
rect 1217 85 1225 119
rect 1259 85 1273 119
rect 1303 85 1317 119
rect 1351 85 1365 119
rect 1395 85 1409 119
rect 1443 85 1457 119
rect 1579 85 1593 119
rect 1627 85 1641 119
rect 1671 85 1685 119
rect 1719 85 1727 119
rect 1907 85 1915 119
rect 1949 85 1963 119
rect 1993 85 2007 119
rect 2041 85 2049 119
rect 67 119 123 156
rect 153 119 215 156
rect 245 119 301 156
rect 389 119 445 156
rect 475 119 537 156
rect 567 119 629 156
rect 659 119 715 156
rect 849 119 905 153
rect 1027 119 1083 153
rect 1217 119 1273 156
rect 1303 119 1365 156
rect 1395 119 1457 156
rect 1579 119 1641 156
rect 1671 119 1727 156
rect 1907 119 1963 153
rect 1993 119 2049 153
rect 849 153 857 187
rect 891 153 905 187
rect 1027 153 1041 187
rect 1075 153 1083 187
rect 1907 153 1915 187
rect 1949 153 1963 187
rect 1993 153 2007 187
rect 2041 153 2049 187
rect 849 187 905 200
rect 1027 187 1083 200
rect 1907 187 1963 200
rect 1993 187 2049 200
<< pdiff >>
rect 1907 508 1963 561
rect 1993 508 2049 561
rect 67 548 123 561
rect 153 548 215 561
rect 245 548 301 561
rect 1677 548 1733 561
rect 1763 548 1819 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 215 595
rect 245 561 259 595
rect 293 561 301 595
rect 1677 561 1685 595
rect 1719 561 1733 595
rect 1763 561 1777 595
rect 1811 561 1819 595
rect 1907 561 1915 595
rect 1949 561 1963 595
rect 1993 561 2007 595
rect 2041 561 2049 595
rect 481 592 537 629
rect 567 592 629 629
rect 659 592 721 629
rect 751 592 813 629
rect 843 592 899 629
rect 1033 592 1089 629
rect 1119 592 1181 629
rect 1211 592 1273 629
rect 1303 592 1365 629
rect 1395 592 1457 629
rect 1487 592 1543 629
rect 67 595 123 629
rect 153 595 215 629
rect 245 595 301 629
rect 1677 595 1733 629
rect 1763 595 1819 629
rect 1907 595 1963 629
rect 1993 595 2049 629
rect 67 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 215 663
rect 245 629 259 663
rect 293 629 301 663
rect 481 629 489 663
rect 523 629 537 663
rect 567 629 581 663
rect 615 629 629 663
rect 659 629 673 663
rect 707 629 721 663
rect 751 629 765 663
rect 799 629 813 663
rect 843 629 857 663
rect 891 629 899 663
rect 1033 629 1041 663
rect 1075 629 1089 663
rect 1119 629 1133 663
rect 1167 629 1181 663
rect 1211 629 1225 663
rect 1259 629 1273 663
rect 1303 629 1317 663
rect 1351 629 1365 663
rect 1395 629 1409 663
rect 1443 629 1457 663
rect 1487 629 1501 663
rect 1535 629 1543 663
rect 1677 629 1685 663
rect 1719 629 1733 663
rect 1763 629 1777 663
rect 1811 629 1819 663
rect 1907 629 1915 663
rect 1949 629 1963 663
rect 1993 629 2007 663
rect 2041 629 2049 663
rect 67 663 123 676
rect 153 663 215 676
rect 245 663 301 676
rect 481 663 537 676
rect 567 663 629 676
rect 659 663 721 676
rect 751 663 813 676
rect 843 663 899 676
rect 1033 663 1089 676
rect 1119 663 1181 676
rect 1211 663 1273 676
rect 1303 663 1365 676
rect 1395 663 1457 676
rect 1487 663 1543 676
rect 1677 663 1733 676
rect 1763 663 1819 676
rect 1907 663 1963 676
rect 1993 663 2049 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 445 46 475 72
rect 537 46 567 72
rect 629 46 659 72
rect 905 46 935 72
rect 997 46 1027 72
rect 1273 46 1303 72
rect 1365 46 1395 72
rect 1457 46 1487 72
rect 1549 46 1579 72
rect 1641 46 1671 72
rect 1963 46 1993 72
rect 123 156 153 205
rect 215 156 245 341
rect 445 156 475 341
rect 537 156 567 477
rect 629 156 659 205
rect 1273 156 1303 205
rect 1365 156 1395 341
rect 1457 156 1487 205
rect 1549 156 1579 477
rect 1641 156 1671 273
rect 905 200 935 409
rect 997 200 1027 273
rect 1963 200 1993 341
rect 111 205 165 221
rect 617 205 671 221
rect 1261 205 1315 221
rect 1445 205 1499 221
rect 111 221 121 255
rect 155 221 165 255
rect 617 221 627 255
rect 661 221 671 255
rect 1261 221 1271 255
rect 1305 221 1315 255
rect 1445 221 1455 255
rect 1489 221 1499 255
rect 111 255 165 271
rect 617 255 671 271
rect 1261 255 1315 271
rect 1445 255 1499 271
rect 123 271 153 548
rect 1273 271 1303 592
rect 1457 271 1487 592
rect 801 273 855 289
rect 985 273 1039 289
rect 1629 273 1683 289
rect 801 289 811 323
rect 845 289 855 323
rect 985 289 995 323
rect 1029 289 1039 323
rect 1629 289 1639 323
rect 1673 289 1683 323
rect 801 323 855 339
rect 985 323 1039 339
rect 1629 323 1683 339
rect 813 339 843 592
rect 203 341 257 357
rect 433 341 487 357
rect 617 341 671 357
rect 1169 341 1223 357
rect 1353 341 1407 357
rect 1951 341 2005 357
rect 203 357 213 391
rect 247 357 257 391
rect 433 357 443 391
rect 477 357 487 391
rect 617 357 627 391
rect 661 357 671 391
rect 1169 357 1179 391
rect 1213 357 1223 391
rect 1353 357 1363 391
rect 1397 357 1407 391
rect 1951 357 1961 391
rect 1995 357 2005 391
rect 203 391 257 407
rect 433 391 487 407
rect 617 391 671 407
rect 1169 391 1223 407
rect 1353 391 1407 407
rect 1951 391 2005 407
rect 215 407 245 548
rect 629 407 659 592
rect 1181 407 1211 592
rect 1963 407 1993 508
rect 893 409 947 425
rect 1721 409 1775 425
rect 893 425 903 459
rect 937 425 947 459
rect 1721 425 1731 459
rect 1765 425 1775 459
rect 893 459 947 475
rect 1721 459 1775 475
rect 1733 475 1763 548
rect 525 477 579 493
rect 709 477 763 493
rect 1077 477 1131 493
rect 1353 477 1407 493
rect 1537 477 1591 493
rect 525 493 535 527
rect 569 493 579 527
rect 709 493 719 527
rect 753 493 763 527
rect 1077 493 1087 527
rect 1121 493 1131 527
rect 1353 493 1363 527
rect 1397 493 1407 527
rect 1537 493 1547 527
rect 1581 493 1591 527
rect 525 527 579 543
rect 709 527 763 543
rect 1077 527 1131 543
rect 1353 527 1407 543
rect 1537 527 1591 543
rect 537 543 567 592
rect 721 543 751 592
rect 1089 543 1119 592
rect 1365 543 1395 592
rect 123 676 153 702
rect 215 676 245 702
rect 537 676 567 702
rect 629 676 659 702
rect 721 676 751 702
rect 813 676 843 702
rect 1089 676 1119 702
rect 1181 676 1211 702
rect 1273 676 1303 702
rect 1365 676 1395 702
rect 1457 676 1487 702
rect 1733 676 1763 702
rect 1963 676 1993 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 259 85 293 119
rect 397 85 431 119
rect 489 85 523 119
rect 581 85 615 119
rect 673 85 707 119
rect 857 85 891 119
rect 1041 85 1075 119
rect 1225 85 1259 119
rect 1317 85 1351 119
rect 1409 85 1443 119
rect 1593 85 1627 119
rect 1685 85 1719 119
rect 1915 85 1949 119
rect 2007 85 2041 119
rect 857 153 891 187
rect 1041 153 1075 187
rect 1915 153 1949 187
rect 2007 153 2041 187
<< pdiffc >>
rect 75 561 109 595
rect 167 561 201 595
rect 259 561 293 595
rect 1685 561 1719 595
rect 1777 561 1811 595
rect 1915 561 1949 595
rect 2007 561 2041 595
rect 75 629 109 663
rect 167 629 201 663
rect 259 629 293 663
rect 489 629 523 663
rect 581 629 615 663
rect 673 629 707 663
rect 765 629 799 663
rect 857 629 891 663
rect 1041 629 1075 663
rect 1133 629 1167 663
rect 1225 629 1259 663
rect 1317 629 1351 663
rect 1409 629 1443 663
rect 1501 629 1535 663
rect 1685 629 1719 663
rect 1777 629 1811 663
rect 1915 629 1949 663
rect 2007 629 2041 663
<< polycont >>
rect 121 221 155 255
rect 627 221 661 255
rect 1271 221 1305 255
rect 1455 221 1489 255
rect 811 289 845 323
rect 995 289 1029 323
rect 1639 289 1673 323
rect 213 357 247 391
rect 443 357 477 391
rect 627 357 661 391
rect 1179 357 1213 391
rect 1363 357 1397 391
rect 1961 357 1995 391
rect 903 425 937 459
rect 1731 425 1765 459
rect 535 493 569 527
rect 719 493 753 527
rect 1087 493 1121 527
rect 1363 493 1397 527
rect 1547 493 1581 527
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
rect 167 17 201 85
rect 673 17 707 85
rect 1041 17 1075 85
rect 1593 17 1627 85
rect 1915 17 1949 85
rect 75 69 109 85
rect 259 69 293 85
rect 397 69 431 85
rect 489 69 523 85
rect 581 69 615 85
rect 857 69 891 85
rect 1225 69 1259 85
rect 1317 69 1351 85
rect 1409 69 1443 85
rect 1685 69 1719 85
rect 2007 69 2041 85
rect 293 85 305 119
rect 891 85 949 119
rect 1167 85 1225 119
rect 75 119 109 153
rect 167 119 201 135
rect 259 119 293 289
rect 397 119 431 289
rect 489 119 523 221
rect 581 119 615 153
rect 673 119 707 135
rect 857 119 891 153
rect 1041 119 1075 153
rect 1225 119 1259 135
rect 1317 119 1351 153
rect 1409 119 1443 153
rect 1593 119 1627 135
rect 1685 119 1719 221
rect 1915 119 1949 153
rect 2007 119 2041 153
rect 765 153 857 187
rect 765 187 799 221
rect 857 187 891 203
rect 1041 187 1075 203
rect 1915 187 1949 203
rect 2007 187 2041 289
rect 105 221 121 255
rect 155 221 201 255
rect 489 221 569 255
rect 611 221 627 255
rect 661 221 719 255
rect 753 221 799 255
rect 1167 221 1271 255
rect 1305 221 1321 255
rect 1439 221 1455 255
rect 1489 221 1685 255
rect 167 255 201 323
rect 535 255 569 289
rect 569 289 811 323
rect 845 289 937 323
rect 979 289 995 323
rect 1029 289 1045 323
rect 1351 289 1639 323
rect 1673 289 1765 323
rect 2007 289 2087 323
rect 75 323 109 357
rect 903 323 937 425
rect 995 323 1029 493
rect 1731 323 1765 357
rect 2053 323 2087 425
rect 75 357 213 391
rect 247 357 443 391
rect 477 357 627 391
rect 661 357 811 391
rect 1133 357 1179 391
rect 1213 357 1363 391
rect 1397 357 1413 391
rect 1731 357 1961 391
rect 1995 357 2011 391
rect 75 391 109 561
rect 1133 391 1167 425
rect 1731 391 1765 425
rect 293 425 385 459
rect 887 425 903 459
rect 937 425 953 459
rect 1715 425 1731 459
rect 1765 425 1781 459
rect 2007 425 2087 459
rect 259 459 293 561
rect 351 459 385 493
rect 719 459 753 493
rect 2007 459 2041 561
rect 351 493 535 527
rect 569 493 585 527
rect 703 493 719 527
rect 753 493 891 527
rect 995 493 1087 527
rect 1121 493 1363 527
rect 1397 493 1547 527
rect 1581 493 1597 527
rect 857 527 891 561
rect 1685 527 1719 561
rect 167 545 201 561
rect 1777 545 1811 561
rect 1915 545 1949 561
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
rect 397 595 431 629
rect 581 595 615 629
rect 673 595 707 629
rect 857 595 891 629
rect 1133 595 1167 629
rect 1225 595 1259 629
rect 1317 595 1351 629
rect 1501 595 1535 629
rect 1685 595 1719 629
rect 1777 595 1811 629
rect 1915 595 1949 629
rect 2007 595 2041 629
rect 489 613 523 629
rect 765 613 799 629
rect 1041 613 1075 629
rect 1409 613 1443 629
rect 397 629 489 663
rect 75 663 109 679
rect 167 663 201 799
rect 259 663 293 679
rect 489 663 523 679
rect 581 663 615 679
rect 673 663 707 679
rect 765 663 799 799
rect 857 663 891 679
rect 1041 663 1075 799
rect 1133 663 1167 679
rect 1225 663 1259 679
rect 1317 663 1351 679
rect 1409 663 1443 799
rect 1501 663 1535 679
rect 1685 663 1719 679
rect 1777 663 1811 799
rect 1915 663 1949 799
rect 2007 663 2041 679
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
rect 305 85 339 119
rect 949 85 983 119
rect 1133 85 1167 119
rect 75 153 109 187
rect 581 153 615 187
rect 1317 153 1351 187
rect 1409 153 1443 187
rect 719 221 753 255
rect 1133 221 1167 255
rect 1685 221 1719 255
rect 75 289 109 323
rect 259 289 293 323
rect 397 289 431 323
rect 535 289 569 323
rect 1317 289 1351 323
rect 811 357 845 391
rect 259 425 293 459
rect 719 425 753 459
rect 1133 425 1167 459
rect 1685 493 1719 527
rect 397 561 431 595
rect 581 561 615 595
rect 673 561 707 595
rect 857 561 891 595
rect 1133 561 1167 595
rect 1225 561 1259 595
rect 1317 561 1351 595
rect 1501 561 1535 595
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
rect 293 79 351 85
rect 937 79 995 85
rect 1121 79 1179 85
rect 293 85 305 119
rect 339 85 351 88
rect 937 85 949 119
rect 983 85 995 88
rect 1121 85 1133 88
rect 1167 85 1179 119
rect 339 88 888 116
rect 983 88 1133 116
rect 339 116 351 119
rect 860 116 888 156
rect 983 116 995 119
rect 1121 116 1133 119
rect 293 119 351 125
rect 937 119 995 125
rect 1121 119 1179 125
rect 63 147 121 153
rect 569 147 627 153
rect 1305 147 1363 153
rect 1397 147 1455 153
rect 63 153 75 187
rect 109 153 121 187
rect 569 153 581 187
rect 615 153 627 156
rect 1305 153 1317 156
rect 1351 153 1363 187
rect 1397 153 1409 187
rect 1443 153 1455 187
rect 615 156 658 187
rect 860 156 1164 184
rect 1228 156 1317 184
rect 1136 184 1164 215
rect 1228 184 1256 292
rect 1305 184 1317 187
rect 63 187 121 193
rect 569 187 658 193
rect 1305 187 1363 193
rect 1397 187 1455 193
rect 78 193 106 283
rect 630 193 658 496
rect 1412 193 1440 360
rect 707 215 765 221
rect 1121 215 1179 221
rect 1673 215 1731 221
rect 707 221 719 255
rect 753 221 765 255
rect 1121 221 1133 255
rect 1167 221 1179 255
rect 1673 221 1685 255
rect 1719 221 1731 255
rect 707 255 765 261
rect 1121 255 1179 261
rect 1673 255 1731 261
rect 722 261 750 419
rect 1688 261 1716 487
rect 63 283 121 289
rect 247 283 305 289
rect 385 283 443 289
rect 523 283 581 289
rect 1305 283 1363 289
rect 63 289 75 323
rect 109 289 121 323
rect 247 289 259 323
rect 293 289 305 323
rect 385 289 397 323
rect 431 289 443 323
rect 523 289 535 323
rect 569 289 581 323
rect 1305 289 1317 292
rect 1351 289 1363 323
rect 1228 292 1317 320
rect 1228 320 1256 555
rect 1305 320 1317 323
rect 63 323 121 329
rect 247 323 305 329
rect 385 323 443 329
rect 523 323 581 329
rect 1305 323 1363 329
rect 262 329 290 419
rect 400 329 428 555
rect 538 329 566 555
rect 799 351 857 357
rect 799 357 811 391
rect 845 357 857 360
rect 845 360 888 391
rect 1320 360 1440 388
rect 1320 388 1348 555
rect 799 391 888 397
rect 860 397 888 428
rect 247 419 305 425
rect 707 419 765 425
rect 1121 419 1179 425
rect 247 425 259 459
rect 293 425 305 459
rect 707 425 719 459
rect 753 425 765 459
rect 1121 425 1133 428
rect 1167 425 1179 459
rect 860 428 1133 456
rect 1121 456 1133 459
rect 247 459 305 465
rect 707 459 765 465
rect 1121 459 1179 465
rect 1673 487 1731 493
rect 1673 493 1685 527
rect 1719 493 1731 527
rect 630 496 704 524
rect 676 524 704 555
rect 1673 527 1731 533
rect 385 555 443 561
rect 538 555 627 561
rect 661 555 719 561
rect 845 555 903 561
rect 1121 555 1179 561
rect 1213 555 1271 561
rect 1305 555 1363 561
rect 1489 555 1547 561
rect 385 561 397 595
rect 431 561 443 595
rect 538 561 581 592
rect 615 561 627 595
rect 661 561 673 595
rect 707 561 719 595
rect 845 561 857 595
rect 891 561 903 564
rect 1121 561 1133 564
rect 1167 561 1179 595
rect 1213 561 1225 595
rect 1259 561 1271 595
rect 1305 561 1317 595
rect 1351 561 1363 564
rect 1489 561 1501 564
rect 1535 561 1547 595
rect 891 564 1133 592
rect 1351 564 1501 592
rect 569 592 581 595
rect 891 592 903 595
rect 1121 592 1133 595
rect 1351 592 1363 595
rect 1489 592 1501 595
rect 385 595 443 601
rect 569 595 627 601
rect 661 595 719 601
rect 845 595 903 601
rect 1121 595 1179 601
rect 1213 595 1271 601
rect 1305 595 1363 601
rect 1489 595 1547 601
rect 0 695 2116 733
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
flabel locali s 167 221 201 255 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 397 153 431 187 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 489 613 523 679 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 400 292 428 320 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 995 357 1029 391 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 2007 221 2041 255 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2116 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
