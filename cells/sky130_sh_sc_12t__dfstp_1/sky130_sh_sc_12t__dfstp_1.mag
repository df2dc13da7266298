magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2246 854
<< pwell >>
rect 0 0 2208 312
<< scnmos >>
rect 123 72 153 156
rect 215 72 245 156
rect 445 72 475 156
rect 537 72 567 156
rect 629 72 659 156
rect 951 72 981 200
rect 1043 72 1073 200
rect 1135 72 1165 200
rect 1687 72 1717 156
rect 1779 72 1809 156
rect 1871 72 1901 156
rect 1963 72 1993 156
rect 2055 72 2085 156
<< scpmos >>
rect 1273 508 1303 676
rect 123 548 153 676
rect 215 548 245 676
rect 2055 548 2085 676
rect 537 592 567 676
rect 629 592 659 676
rect 721 592 751 676
rect 951 592 981 676
rect 1043 592 1073 676
rect 1503 592 1533 676
rect 1595 592 1625 676
rect 1687 592 1717 676
rect 1779 592 1809 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 85
rect 245 72 301 85
rect 389 72 445 85
rect 475 72 537 85
rect 567 72 629 85
rect 659 72 715 85
rect 895 72 951 85
rect 981 72 1043 200
rect 1073 72 1135 85
rect 1165 72 1221 85
rect 1631 72 1687 85
rect 1717 72 1779 85
rect 1809 72 1871 85
rect 1901 72 1963 156
rect 1993 72 2055 85
rect 2085 72 2141 85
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
rect 895 85 903 119
rect 937 85 951 119
rect 1073 85 1087 119
rect 1121 85 1135 119
rect 1165 85 1179 119
rect 1213 85 1221 119
rect 1631 85 1639 119
rect 1673 85 1687 119
rect 1717 85 1731 119
rect 1765 85 1779 119
rect 1809 85 1823 119
rect 1857 85 1871 119
rect 1993 85 2007 119
rect 2041 85 2055 119
rect 2085 85 2099 119
rect 2133 85 2141 119
rect 67 119 123 156
rect 153 119 215 156
rect 245 119 301 156
rect 389 119 445 156
rect 475 119 537 156
rect 567 119 629 156
rect 659 119 715 156
rect 895 119 951 153
rect 1073 119 1135 153
rect 1165 119 1221 153
rect 1631 119 1687 156
rect 1717 119 1779 156
rect 1809 119 1871 156
rect 1993 119 2055 156
rect 2085 119 2141 156
rect 895 153 903 187
rect 937 153 951 187
rect 1073 153 1087 187
rect 1121 153 1135 187
rect 1165 153 1179 187
rect 1213 153 1221 187
rect 895 187 951 200
rect 1073 187 1135 200
rect 1165 187 1221 200
<< pdiff >>
rect 1217 508 1273 561
rect 1303 508 1359 561
rect 67 548 123 561
rect 153 548 215 561
rect 245 548 301 561
rect 1999 548 2055 561
rect 2085 548 2141 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 215 595
rect 245 561 259 595
rect 293 561 301 595
rect 1217 561 1225 595
rect 1259 561 1273 595
rect 1303 561 1317 595
rect 1351 561 1359 595
rect 1999 561 2007 595
rect 2041 561 2055 595
rect 2085 561 2099 595
rect 2133 561 2141 595
rect 481 592 537 629
rect 567 592 629 629
rect 659 592 721 629
rect 751 592 807 629
rect 895 592 951 629
rect 981 592 1043 629
rect 1073 592 1129 629
rect 1447 592 1503 629
rect 1533 592 1595 629
rect 1625 592 1687 629
rect 1717 592 1779 629
rect 1809 592 1865 629
rect 67 595 123 629
rect 153 595 215 629
rect 245 595 301 629
rect 1217 595 1273 629
rect 1303 595 1359 629
rect 1999 595 2055 629
rect 2085 595 2141 629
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
rect 799 629 807 663
rect 895 629 903 663
rect 937 629 951 663
rect 981 629 995 663
rect 1029 629 1043 663
rect 1073 629 1087 663
rect 1121 629 1129 663
rect 1217 629 1225 663
rect 1259 629 1273 663
rect 1303 629 1317 663
rect 1351 629 1359 663
rect 1447 629 1455 663
rect 1489 629 1503 663
rect 1533 629 1547 663
rect 1581 629 1595 663
rect 1625 629 1639 663
rect 1673 629 1687 663
rect 1717 629 1731 663
rect 1765 629 1779 663
rect 1809 629 1823 663
rect 1857 629 1865 663
rect 1999 629 2007 663
rect 2041 629 2055 663
rect 2085 629 2099 663
rect 2133 629 2141 663
rect 67 663 123 676
rect 153 663 215 676
rect 245 663 301 676
rect 481 663 537 676
rect 567 663 629 676
rect 659 663 721 676
rect 751 663 807 676
rect 895 663 951 676
rect 981 663 1043 676
rect 1073 663 1129 676
rect 1217 663 1273 676
rect 1303 663 1359 676
rect 1447 663 1503 676
rect 1533 663 1595 676
rect 1625 663 1687 676
rect 1717 663 1779 676
rect 1809 663 1865 676
rect 1999 663 2055 676
rect 2085 663 2141 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 445 46 475 72
rect 537 46 567 72
rect 629 46 659 72
rect 951 46 981 72
rect 1043 46 1073 72
rect 1135 46 1165 72
rect 1687 46 1717 72
rect 1779 46 1809 72
rect 1871 46 1901 72
rect 1963 46 1993 72
rect 2055 46 2085 72
rect 123 156 153 409
rect 215 156 245 205
rect 445 156 475 341
rect 537 156 567 205
rect 629 156 659 341
rect 1687 156 1717 477
rect 1779 156 1809 341
rect 1871 156 1901 205
rect 1963 156 1993 409
rect 2055 156 2085 273
rect 951 200 981 273
rect 1043 200 1073 409
rect 1135 200 1165 273
rect 203 205 257 221
rect 525 205 579 221
rect 709 205 763 221
rect 1583 205 1637 221
rect 1859 205 1913 221
rect 203 221 213 255
rect 247 221 257 255
rect 525 221 535 255
rect 569 221 579 255
rect 709 221 719 255
rect 753 221 763 255
rect 1583 221 1593 255
rect 1627 221 1637 255
rect 1859 221 1869 255
rect 1903 221 1913 255
rect 203 255 257 271
rect 525 255 579 271
rect 709 255 763 271
rect 1583 255 1637 271
rect 1859 255 1913 271
rect 215 271 245 548
rect 721 271 751 592
rect 1595 271 1625 592
rect 939 273 993 289
rect 1123 273 1177 289
rect 1261 273 1315 289
rect 2043 273 2097 289
rect 939 289 949 323
rect 983 289 993 323
rect 1123 289 1133 323
rect 1167 289 1177 323
rect 1261 289 1271 323
rect 1305 289 1315 323
rect 2043 289 2053 323
rect 2087 289 2097 323
rect 939 323 993 339
rect 1123 323 1177 339
rect 1261 323 1315 339
rect 2043 323 2097 339
rect 951 339 981 592
rect 1273 339 1303 508
rect 2055 339 2085 548
rect 433 341 487 357
rect 617 341 671 357
rect 1767 341 1821 357
rect 433 357 443 391
rect 477 357 487 391
rect 617 357 627 391
rect 661 357 671 391
rect 1767 357 1777 391
rect 1811 357 1821 391
rect 433 391 487 407
rect 617 391 671 407
rect 1767 391 1821 407
rect 629 407 659 592
rect 1779 407 1809 592
rect 111 409 165 425
rect 1031 409 1085 425
rect 1491 409 1545 425
rect 1951 409 2005 425
rect 111 425 121 459
rect 155 425 165 459
rect 1031 425 1041 459
rect 1075 425 1085 459
rect 1491 425 1501 459
rect 1535 425 1545 459
rect 1951 425 1961 459
rect 1995 425 2005 459
rect 111 459 165 475
rect 1031 459 1085 475
rect 1491 459 1545 475
rect 1951 459 2005 475
rect 123 475 153 548
rect 1043 475 1073 592
rect 1503 475 1533 592
rect 525 477 579 493
rect 1675 477 1729 493
rect 525 493 535 527
rect 569 493 579 527
rect 1675 493 1685 527
rect 1719 493 1729 527
rect 525 527 579 543
rect 1675 527 1729 543
rect 537 543 567 592
rect 1687 543 1717 592
rect 123 676 153 702
rect 215 676 245 702
rect 537 676 567 702
rect 629 676 659 702
rect 721 676 751 702
rect 951 676 981 702
rect 1043 676 1073 702
rect 1273 676 1303 702
rect 1503 676 1533 702
rect 1595 676 1625 702
rect 1687 676 1717 702
rect 1779 676 1809 702
rect 2055 676 2085 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 259 85 293 119
rect 397 85 431 119
rect 489 85 523 119
rect 581 85 615 119
rect 673 85 707 119
rect 903 85 937 119
rect 1087 85 1121 119
rect 1179 85 1213 119
rect 1639 85 1673 119
rect 1731 85 1765 119
rect 1823 85 1857 119
rect 2007 85 2041 119
rect 2099 85 2133 119
rect 903 153 937 187
rect 1087 153 1121 187
rect 1179 153 1213 187
<< pdiffc >>
rect 75 561 109 595
rect 167 561 201 595
rect 259 561 293 595
rect 1225 561 1259 595
rect 1317 561 1351 595
rect 2007 561 2041 595
rect 2099 561 2133 595
rect 75 629 109 663
rect 167 629 201 663
rect 259 629 293 663
rect 489 629 523 663
rect 581 629 615 663
rect 673 629 707 663
rect 765 629 799 663
rect 903 629 937 663
rect 995 629 1029 663
rect 1087 629 1121 663
rect 1225 629 1259 663
rect 1317 629 1351 663
rect 1455 629 1489 663
rect 1547 629 1581 663
rect 1639 629 1673 663
rect 1731 629 1765 663
rect 1823 629 1857 663
rect 2007 629 2041 663
rect 2099 629 2133 663
<< polycont >>
rect 213 221 247 255
rect 535 221 569 255
rect 719 221 753 255
rect 1593 221 1627 255
rect 1869 221 1903 255
rect 949 289 983 323
rect 1133 289 1167 323
rect 1271 289 1305 323
rect 2053 289 2087 323
rect 443 357 477 391
rect 627 357 661 391
rect 1777 357 1811 391
rect 121 425 155 459
rect 1041 425 1075 459
rect 1501 425 1535 459
rect 1961 425 1995 459
rect 535 493 569 527
rect 1685 493 1719 527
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
rect 2087 -17 2145 17
rect 2179 -17 2208 17
rect 167 17 201 85
rect 397 17 431 85
rect 1087 17 1121 85
rect 2007 17 2041 85
rect 75 69 109 85
rect 259 69 293 85
rect 489 69 523 85
rect 581 69 615 85
rect 673 69 707 85
rect 903 69 937 85
rect 1179 69 1213 85
rect 1639 69 1673 85
rect 1731 69 1765 85
rect 1823 69 1857 85
rect 2099 69 2133 85
rect 707 85 719 119
rect 1305 85 1581 119
rect 75 119 109 221
rect 167 119 201 135
rect 259 119 293 153
rect 397 119 431 135
rect 489 119 523 153
rect 581 119 615 153
rect 673 119 707 135
rect 903 119 937 153
rect 1087 119 1121 153
rect 1179 119 1213 153
rect 1547 119 1581 221
rect 1639 119 1673 153
rect 1731 119 1765 153
rect 1823 119 1857 153
rect 2007 119 2041 135
rect 2099 119 2133 221
rect 937 153 1029 187
rect 811 187 845 221
rect 903 187 937 203
rect 995 187 1029 221
rect 1087 187 1121 203
rect 1179 187 1213 221
rect 29 221 213 255
rect 247 221 535 255
rect 569 221 719 255
rect 753 221 845 255
rect 1547 221 1593 255
rect 1627 221 1869 255
rect 1903 221 2007 255
rect 2041 221 2133 255
rect 29 255 63 357
rect 293 289 615 323
rect 707 289 949 323
rect 983 289 1133 323
rect 1167 289 1271 323
rect 1305 289 1321 323
rect 1765 289 2053 323
rect 2087 289 2103 323
rect 259 323 293 561
rect 581 323 615 357
rect 121 357 155 425
rect 427 357 443 391
rect 477 357 493 391
rect 581 357 627 391
rect 661 357 1777 391
rect 1811 357 1827 391
rect 443 391 477 425
rect 105 425 121 459
rect 155 425 201 459
rect 443 425 857 459
rect 1025 425 1041 459
rect 1075 425 1121 459
rect 1489 425 1501 459
rect 1535 425 1961 459
rect 1995 425 2011 459
rect 535 459 569 493
rect 1087 459 1121 493
rect 1225 459 1259 561
rect 519 493 535 527
rect 569 493 585 527
rect 1087 493 1133 527
rect 1581 493 1685 527
rect 1719 493 1735 527
rect 673 527 707 629
rect 765 527 799 629
rect 995 527 1029 629
rect 1915 527 1949 629
rect 2007 527 2041 561
rect 75 545 109 561
rect 167 545 201 561
rect 1317 545 1351 561
rect 2099 545 2133 561
rect 63 561 75 595
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
rect 581 595 615 629
rect 1225 595 1259 629
rect 1317 595 1351 629
rect 1455 595 1489 629
rect 1639 595 1673 629
rect 1731 595 1765 629
rect 2007 595 2041 629
rect 2099 595 2133 629
rect 489 613 523 629
rect 903 613 937 629
rect 1087 613 1121 629
rect 1547 613 1581 629
rect 1823 613 1857 629
rect 1857 629 1949 663
rect 75 663 109 679
rect 167 663 201 799
rect 259 663 293 679
rect 489 663 523 799
rect 581 663 615 679
rect 673 663 707 679
rect 765 663 799 679
rect 903 663 937 799
rect 995 663 1029 679
rect 1087 663 1121 799
rect 1225 663 1259 679
rect 1317 663 1351 799
rect 1455 663 1489 679
rect 1547 663 1581 799
rect 1639 663 1673 679
rect 1731 663 1765 679
rect 1823 663 1857 679
rect 2007 663 2041 679
rect 2099 663 2133 799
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
rect 2087 799 2145 833
rect 2179 799 2208 833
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
rect 2145 -17 2179 17
rect 719 85 753 119
rect 1271 85 1305 119
rect 259 153 293 187
rect 489 153 523 187
rect 581 153 615 187
rect 811 153 845 187
rect 1639 153 1673 187
rect 1731 153 1765 187
rect 1823 153 1857 187
rect 995 221 1029 255
rect 1179 221 1213 255
rect 2007 221 2041 255
rect 259 289 293 323
rect 673 289 707 323
rect 1731 289 1765 323
rect 29 357 63 391
rect 857 425 891 459
rect 1225 425 1259 459
rect 1455 425 1489 459
rect 673 493 707 527
rect 765 493 799 527
rect 995 493 1029 527
rect 1133 493 1167 527
rect 1547 493 1581 527
rect 1915 493 1949 527
rect 2007 493 2041 527
rect 29 561 63 595
rect 581 561 615 595
rect 1455 561 1489 595
rect 1639 561 1673 595
rect 1731 561 1765 595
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
rect 2145 799 2179 833
<< metal1 >>
rect 0 -48 2208 -17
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
rect 2087 -17 2145 17
rect 2179 -17 2208 17
rect 0 17 2208 48
rect 707 79 765 85
rect 1259 79 1317 85
rect 707 85 719 119
rect 753 85 765 88
rect 1259 85 1271 88
rect 1305 85 1317 119
rect 753 88 1271 116
rect 1642 88 1946 116
rect 753 116 765 119
rect 1259 116 1271 119
rect 1642 116 1670 147
rect 1918 116 1946 487
rect 707 119 765 125
rect 1259 119 1317 125
rect 722 125 750 224
rect 247 147 305 153
rect 477 147 535 153
rect 569 147 627 153
rect 799 147 857 153
rect 1627 147 1685 153
rect 1719 147 1777 153
rect 1811 147 1869 153
rect 247 153 259 187
rect 293 153 305 187
rect 477 153 489 187
rect 523 153 535 187
rect 569 153 581 187
rect 615 153 627 156
rect 799 153 811 187
rect 845 153 857 156
rect 1627 153 1639 187
rect 1673 153 1685 187
rect 1719 153 1731 187
rect 1765 153 1777 187
rect 1811 153 1823 187
rect 1857 153 1869 187
rect 615 156 658 187
rect 845 156 1578 184
rect 845 184 857 187
rect 1550 184 1578 487
rect 247 187 305 193
rect 477 187 535 193
rect 569 187 658 193
rect 799 187 857 193
rect 1627 187 1685 193
rect 1719 187 1777 193
rect 1811 187 1869 193
rect 262 193 290 283
rect 492 193 520 224
rect 630 193 658 283
rect 1734 193 1762 283
rect 1826 193 1854 632
rect 983 215 1041 221
rect 1167 215 1225 221
rect 1995 215 2053 221
rect 983 221 995 255
rect 1029 221 1041 255
rect 1167 221 1179 255
rect 1213 221 1225 255
rect 1995 221 2007 255
rect 2041 221 2053 255
rect 492 224 566 252
rect 722 224 796 252
rect 538 252 566 360
rect 768 252 796 487
rect 983 255 1041 261
rect 1167 255 1225 261
rect 1995 255 2053 261
rect 998 261 1026 428
rect 1182 261 1210 292
rect 2010 261 2038 487
rect 247 283 305 289
rect 630 283 719 289
rect 1719 283 1777 289
rect 247 289 259 323
rect 293 289 305 323
rect 630 289 673 320
rect 707 289 719 323
rect 1719 289 1731 323
rect 1765 289 1777 323
rect 1182 292 1256 320
rect 661 320 673 323
rect 1228 320 1256 419
rect 247 323 305 329
rect 661 323 719 329
rect 1719 323 1777 329
rect 676 329 704 487
rect 1734 329 1762 555
rect 17 351 75 357
rect 17 357 29 391
rect 63 357 75 391
rect 538 360 612 388
rect 584 388 612 555
rect 17 391 75 397
rect 32 397 60 555
rect 845 419 903 425
rect 1213 419 1271 425
rect 1443 419 1501 425
rect 845 425 857 459
rect 891 425 903 428
rect 1213 425 1225 459
rect 1259 425 1271 459
rect 1443 425 1455 459
rect 1489 425 1501 459
rect 891 428 1026 456
rect 891 456 903 459
rect 998 456 1026 487
rect 845 459 903 465
rect 1213 459 1271 465
rect 1443 459 1501 465
rect 1458 465 1486 496
rect 661 487 719 493
rect 753 487 811 493
rect 983 487 1041 493
rect 1121 487 1179 493
rect 1535 487 1593 493
rect 1903 487 1961 493
rect 1995 487 2053 493
rect 661 493 673 527
rect 707 493 719 527
rect 753 493 765 527
rect 799 493 811 527
rect 983 493 995 527
rect 1029 493 1041 527
rect 1121 493 1133 527
rect 1167 493 1179 496
rect 1535 493 1547 527
rect 1581 493 1593 527
rect 1903 493 1915 527
rect 1949 493 1961 527
rect 1995 493 2007 527
rect 2041 493 2053 527
rect 1167 496 1486 524
rect 1167 524 1179 527
rect 661 527 719 533
rect 753 527 811 533
rect 983 527 1041 533
rect 1121 527 1179 533
rect 1535 527 1593 533
rect 1903 527 1961 533
rect 1995 527 2053 533
rect 17 555 75 561
rect 569 555 627 561
rect 1443 555 1501 561
rect 1627 555 1685 561
rect 1719 555 1777 561
rect 17 561 29 595
rect 63 561 75 595
rect 569 561 581 595
rect 615 561 627 595
rect 1443 561 1455 595
rect 1489 561 1501 564
rect 1627 561 1639 564
rect 1673 561 1685 595
rect 1719 561 1731 595
rect 1765 561 1777 595
rect 1489 564 1639 592
rect 1489 592 1501 595
rect 1627 592 1639 595
rect 17 595 75 601
rect 569 595 627 601
rect 1443 595 1501 601
rect 1627 595 1685 601
rect 1719 595 1777 601
rect 1642 601 1670 632
rect 1642 632 1854 660
rect 0 695 2208 733
rect 0 768 2208 799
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
rect 2087 799 2145 833
rect 2179 799 2208 833
rect 0 833 2208 864
<< labels >>
flabel metal1 s 0 -48 2208 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 2208 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 2208 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 2208 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 2246 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 1639 153 1673 187 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 1823 613 1857 679 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 1642 88 1670 116 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 1133 493 1167 527 0 FreeSans 200 0 0 0 SET_B
port 8 nsew signal input
flabel locali s 1485 425 1551 459 0 FreeSans 200 0 0 0 SET_B
port 8 nsew signal input
flabel metal1 s 1136 496 1164 524 0 FreeSans 200 0 0 0 SET_B
port 8 nsew signal input
flabel locali s 1179 221 1213 255 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel locali s 1225 545 1259 679 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel metal1 s 1182 224 1210 252 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2208 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
