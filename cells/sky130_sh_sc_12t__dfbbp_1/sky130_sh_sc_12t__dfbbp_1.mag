magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2890 854
<< pwell >>
rect 0 0 2852 312
<< scnmos >>
rect 123 72 153 156
rect 215 72 245 156
rect 445 72 475 156
rect 537 72 567 156
rect 767 72 797 200
rect 859 72 889 200
rect 1135 72 1165 156
rect 1227 72 1257 156
rect 1503 72 1533 156
rect 1733 72 1763 156
rect 1963 72 1993 200
rect 2055 72 2085 200
rect 2285 72 2315 156
rect 2377 72 2407 156
rect 2607 72 2637 200
rect 2699 72 2729 200
<< scpmos >>
rect 2607 508 2637 676
rect 2699 508 2729 676
rect 123 548 153 676
rect 215 548 245 676
rect 445 592 475 676
rect 675 592 705 676
rect 951 592 981 676
rect 1043 592 1073 676
rect 1319 592 1349 676
rect 1411 592 1441 676
rect 1641 592 1671 676
rect 1733 592 1763 676
rect 1963 592 1993 676
rect 2055 592 2085 676
rect 2285 592 2315 676
rect 2377 592 2407 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 85
rect 245 72 301 85
rect 389 72 445 85
rect 475 72 537 85
rect 567 72 623 85
rect 711 72 767 85
rect 797 72 859 200
rect 889 72 945 85
rect 1079 72 1135 85
rect 1165 72 1227 156
rect 1257 72 1313 85
rect 1447 72 1503 85
rect 1533 72 1589 85
rect 1677 72 1733 85
rect 1763 72 1819 85
rect 1907 72 1963 85
rect 1993 72 2055 200
rect 2085 72 2141 85
rect 2229 72 2285 85
rect 2315 72 2377 156
rect 2407 72 2463 85
rect 2551 72 2607 85
rect 2637 72 2699 85
rect 2729 72 2785 85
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
rect 889 85 903 119
rect 937 85 945 119
rect 1079 85 1087 119
rect 1121 85 1135 119
rect 1257 85 1271 119
rect 1305 85 1313 119
rect 1447 85 1455 119
rect 1489 85 1503 119
rect 1533 85 1547 119
rect 1581 85 1589 119
rect 1677 85 1685 119
rect 1719 85 1733 119
rect 1763 85 1777 119
rect 1811 85 1819 119
rect 1907 85 1915 119
rect 1949 85 1963 119
rect 2085 85 2099 119
rect 2133 85 2141 119
rect 2229 85 2237 119
rect 2271 85 2285 119
rect 2407 85 2421 119
rect 2455 85 2463 119
rect 2551 85 2559 119
rect 2593 85 2607 119
rect 2637 85 2651 119
rect 2685 85 2699 119
rect 2729 85 2743 119
rect 2777 85 2785 119
rect 67 119 123 156
rect 153 119 215 156
rect 245 119 301 156
rect 389 119 445 156
rect 475 119 537 156
rect 567 119 623 156
rect 711 119 767 153
rect 889 119 945 153
rect 1079 119 1135 156
rect 1257 119 1313 156
rect 1447 119 1503 156
rect 1533 119 1589 156
rect 1677 119 1733 156
rect 1763 119 1819 156
rect 1907 119 1963 153
rect 2085 119 2141 153
rect 2229 119 2285 156
rect 2407 119 2463 156
rect 2551 119 2607 153
rect 2637 119 2699 153
rect 2729 119 2785 153
rect 711 153 719 187
rect 753 153 767 187
rect 889 153 903 187
rect 937 153 945 187
rect 1907 153 1915 187
rect 1949 153 1963 187
rect 2085 153 2099 187
rect 2133 153 2141 187
rect 2551 153 2559 187
rect 2593 153 2607 187
rect 2637 153 2651 187
rect 2685 153 2699 187
rect 2729 153 2743 187
rect 2777 153 2785 187
rect 711 187 767 200
rect 889 187 945 200
rect 1907 187 1963 200
rect 2085 187 2141 200
rect 2551 187 2607 200
rect 2637 187 2699 200
rect 2729 187 2785 200
<< pdiff >>
rect 2551 508 2607 561
rect 2637 508 2699 561
rect 2729 508 2785 561
rect 67 548 123 561
rect 153 548 215 561
rect 245 548 301 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 215 595
rect 245 561 259 595
rect 293 561 301 595
rect 2551 561 2559 595
rect 2593 561 2607 595
rect 2637 561 2651 595
rect 2685 561 2699 595
rect 2729 561 2743 595
rect 2777 561 2785 595
rect 389 592 445 629
rect 475 592 531 629
rect 619 592 675 629
rect 705 592 761 629
rect 895 592 951 629
rect 981 592 1043 629
rect 1073 592 1129 629
rect 1263 592 1319 629
rect 1349 592 1411 629
rect 1441 592 1497 629
rect 1585 592 1641 629
rect 1671 592 1733 629
rect 1763 592 1819 629
rect 1907 592 1963 629
rect 1993 592 2055 629
rect 2085 592 2141 629
rect 2229 592 2285 629
rect 2315 592 2377 629
rect 2407 592 2463 629
rect 67 595 123 629
rect 153 595 215 629
rect 245 595 301 629
rect 2551 595 2607 629
rect 2637 595 2699 629
rect 2729 595 2785 629
rect 67 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 215 663
rect 245 629 259 663
rect 293 629 301 663
rect 389 629 397 663
rect 431 629 445 663
rect 475 629 489 663
rect 523 629 531 663
rect 619 629 627 663
rect 661 629 675 663
rect 705 629 719 663
rect 753 629 761 663
rect 895 629 903 663
rect 937 629 951 663
rect 981 629 995 663
rect 1029 629 1043 663
rect 1073 629 1087 663
rect 1121 629 1129 663
rect 1263 629 1271 663
rect 1305 629 1319 663
rect 1349 629 1363 663
rect 1397 629 1411 663
rect 1441 629 1455 663
rect 1489 629 1497 663
rect 1585 629 1593 663
rect 1627 629 1641 663
rect 1671 629 1685 663
rect 1719 629 1733 663
rect 1763 629 1777 663
rect 1811 629 1819 663
rect 1907 629 1915 663
rect 1949 629 1963 663
rect 1993 629 2007 663
rect 2041 629 2055 663
rect 2085 629 2099 663
rect 2133 629 2141 663
rect 2229 629 2237 663
rect 2271 629 2285 663
rect 2315 629 2329 663
rect 2363 629 2377 663
rect 2407 629 2421 663
rect 2455 629 2463 663
rect 2551 629 2559 663
rect 2593 629 2607 663
rect 2637 629 2651 663
rect 2685 629 2699 663
rect 2729 629 2743 663
rect 2777 629 2785 663
rect 67 663 123 676
rect 153 663 215 676
rect 245 663 301 676
rect 389 663 445 676
rect 475 663 531 676
rect 619 663 675 676
rect 705 663 761 676
rect 895 663 951 676
rect 981 663 1043 676
rect 1073 663 1129 676
rect 1263 663 1319 676
rect 1349 663 1411 676
rect 1441 663 1497 676
rect 1585 663 1641 676
rect 1671 663 1733 676
rect 1763 663 1819 676
rect 1907 663 1963 676
rect 1993 663 2055 676
rect 2085 663 2141 676
rect 2229 663 2285 676
rect 2315 663 2377 676
rect 2407 663 2463 676
rect 2551 663 2607 676
rect 2637 663 2699 676
rect 2729 663 2785 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 445 46 475 72
rect 537 46 567 72
rect 767 46 797 72
rect 859 46 889 72
rect 1135 46 1165 72
rect 1227 46 1257 72
rect 1503 46 1533 72
rect 1733 46 1763 72
rect 1963 46 1993 72
rect 2055 46 2085 72
rect 2285 46 2315 72
rect 2377 46 2407 72
rect 2607 46 2637 72
rect 2699 46 2729 72
rect 123 156 153 409
rect 215 156 245 205
rect 445 156 475 205
rect 537 156 567 477
rect 1135 156 1165 341
rect 1227 156 1257 477
rect 1503 156 1533 477
rect 1733 156 1763 205
rect 2285 156 2315 409
rect 2377 156 2407 205
rect 767 200 797 477
rect 859 200 889 273
rect 1963 200 1993 273
rect 2055 200 2085 477
rect 2607 200 2637 273
rect 2699 200 2729 409
rect 203 205 257 221
rect 433 205 487 221
rect 1031 205 1085 221
rect 1399 205 1453 221
rect 1721 205 1775 221
rect 2365 205 2419 221
rect 203 221 213 255
rect 247 221 257 255
rect 433 221 443 255
rect 477 221 487 255
rect 1031 221 1041 255
rect 1075 221 1085 255
rect 1399 221 1409 255
rect 1443 221 1453 255
rect 1721 221 1731 255
rect 1765 221 1775 255
rect 2365 221 2375 255
rect 2409 221 2419 255
rect 203 255 257 271
rect 433 255 487 271
rect 1031 255 1085 271
rect 1399 255 1453 271
rect 1721 255 1775 271
rect 2365 255 2419 271
rect 215 271 245 548
rect 1043 271 1073 592
rect 1411 271 1441 592
rect 2377 271 2407 592
rect 847 273 901 289
rect 1951 273 2005 289
rect 2595 273 2649 289
rect 847 289 857 323
rect 891 289 901 323
rect 1951 289 1961 323
rect 1995 289 2005 323
rect 2595 289 2605 323
rect 2639 289 2649 323
rect 847 323 901 339
rect 1951 323 2005 339
rect 2595 323 2649 339
rect 1963 339 1993 592
rect 2607 339 2637 508
rect 433 341 487 357
rect 663 341 717 357
rect 1123 341 1177 357
rect 1307 341 1361 357
rect 1629 341 1683 357
rect 433 357 443 391
rect 477 357 487 391
rect 663 357 673 391
rect 707 357 717 391
rect 1123 357 1133 391
rect 1167 357 1177 391
rect 1307 357 1317 391
rect 1351 357 1361 391
rect 1629 357 1639 391
rect 1673 357 1683 391
rect 433 391 487 407
rect 663 391 717 407
rect 1123 391 1177 407
rect 1307 391 1361 407
rect 1629 391 1683 407
rect 445 407 475 592
rect 675 407 705 592
rect 1319 407 1349 592
rect 1641 407 1671 592
rect 111 409 165 425
rect 939 409 993 425
rect 2273 409 2327 425
rect 2687 409 2741 425
rect 111 425 121 459
rect 155 425 165 459
rect 939 425 949 459
rect 983 425 993 459
rect 2273 425 2283 459
rect 2317 425 2327 459
rect 2687 425 2697 459
rect 2731 425 2741 459
rect 111 459 165 475
rect 939 459 993 475
rect 2273 459 2327 475
rect 2687 459 2741 475
rect 123 475 153 548
rect 951 475 981 592
rect 2285 475 2315 592
rect 2699 475 2729 508
rect 525 477 579 493
rect 755 477 809 493
rect 1215 477 1269 493
rect 1491 477 1545 493
rect 1721 477 1775 493
rect 2043 477 2097 493
rect 525 493 535 527
rect 569 493 579 527
rect 755 493 765 527
rect 799 493 809 527
rect 1215 493 1225 527
rect 1259 493 1269 527
rect 1491 493 1501 527
rect 1535 493 1545 527
rect 1721 493 1731 527
rect 1765 493 1775 527
rect 2043 493 2053 527
rect 2087 493 2097 527
rect 525 527 579 543
rect 755 527 809 543
rect 1215 527 1269 543
rect 1491 527 1545 543
rect 1721 527 1775 543
rect 2043 527 2097 543
rect 1733 543 1763 592
rect 2055 543 2085 592
rect 123 676 153 702
rect 215 676 245 702
rect 445 676 475 702
rect 675 676 705 702
rect 951 676 981 702
rect 1043 676 1073 702
rect 1319 676 1349 702
rect 1411 676 1441 702
rect 1641 676 1671 702
rect 1733 676 1763 702
rect 1963 676 1993 702
rect 2055 676 2085 702
rect 2285 676 2315 702
rect 2377 676 2407 702
rect 2607 676 2637 702
rect 2699 676 2729 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 259 85 293 119
rect 397 85 431 119
rect 489 85 523 119
rect 581 85 615 119
rect 719 85 753 119
rect 903 85 937 119
rect 1087 85 1121 119
rect 1271 85 1305 119
rect 1455 85 1489 119
rect 1547 85 1581 119
rect 1685 85 1719 119
rect 1777 85 1811 119
rect 1915 85 1949 119
rect 2099 85 2133 119
rect 2237 85 2271 119
rect 2421 85 2455 119
rect 2559 85 2593 119
rect 2651 85 2685 119
rect 2743 85 2777 119
rect 719 153 753 187
rect 903 153 937 187
rect 1915 153 1949 187
rect 2099 153 2133 187
rect 2559 153 2593 187
rect 2651 153 2685 187
rect 2743 153 2777 187
<< pdiffc >>
rect 75 561 109 595
rect 167 561 201 595
rect 259 561 293 595
rect 2559 561 2593 595
rect 2651 561 2685 595
rect 2743 561 2777 595
rect 75 629 109 663
rect 167 629 201 663
rect 259 629 293 663
rect 397 629 431 663
rect 489 629 523 663
rect 627 629 661 663
rect 719 629 753 663
rect 903 629 937 663
rect 995 629 1029 663
rect 1087 629 1121 663
rect 1271 629 1305 663
rect 1363 629 1397 663
rect 1455 629 1489 663
rect 1593 629 1627 663
rect 1685 629 1719 663
rect 1777 629 1811 663
rect 1915 629 1949 663
rect 2007 629 2041 663
rect 2099 629 2133 663
rect 2237 629 2271 663
rect 2329 629 2363 663
rect 2421 629 2455 663
rect 2559 629 2593 663
rect 2651 629 2685 663
rect 2743 629 2777 663
<< polycont >>
rect 213 221 247 255
rect 443 221 477 255
rect 1041 221 1075 255
rect 1409 221 1443 255
rect 1731 221 1765 255
rect 2375 221 2409 255
rect 857 289 891 323
rect 1961 289 1995 323
rect 2605 289 2639 323
rect 443 357 477 391
rect 673 357 707 391
rect 1133 357 1167 391
rect 1317 357 1351 391
rect 1639 357 1673 391
rect 121 425 155 459
rect 949 425 983 459
rect 2283 425 2317 459
rect 2697 425 2731 459
rect 535 493 569 527
rect 765 493 799 527
rect 1225 493 1259 527
rect 1501 493 1535 527
rect 1731 493 1765 527
rect 2053 493 2087 527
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
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2852 17
rect 167 17 201 85
rect 903 17 937 85
rect 1271 17 1305 85
rect 2099 17 2133 85
rect 2421 17 2455 85
rect 2651 17 2685 85
rect 75 69 109 85
rect 259 69 293 85
rect 397 69 431 85
rect 489 69 523 85
rect 581 69 615 85
rect 719 69 753 85
rect 1087 69 1121 85
rect 1455 69 1489 85
rect 1547 69 1581 85
rect 1685 69 1719 85
rect 1777 69 1811 85
rect 1915 69 1949 85
rect 2237 69 2271 85
rect 2559 69 2593 85
rect 2743 69 2777 85
rect 615 85 627 119
rect 995 85 1087 119
rect 1397 85 1455 119
rect 1581 85 1593 119
rect 1811 85 1823 119
rect 1949 85 2007 119
rect 75 119 109 221
rect 167 119 201 135
rect 259 119 293 153
rect 397 119 431 153
rect 489 119 523 153
rect 581 119 615 135
rect 719 119 753 153
rect 811 119 845 289
rect 903 119 937 153
rect 995 119 1029 153
rect 1087 119 1121 135
rect 1179 119 1213 221
rect 1271 119 1305 135
rect 1455 119 1489 135
rect 1547 119 1581 135
rect 1685 119 1719 153
rect 1777 119 1811 135
rect 1915 119 1949 153
rect 2099 119 2133 153
rect 2237 119 2271 153
rect 2421 119 2455 135
rect 2559 119 2593 153
rect 2651 119 2685 153
rect 2743 119 2777 153
rect 719 187 753 289
rect 903 187 937 203
rect 1915 187 1949 203
rect 2099 187 2133 203
rect 2237 187 2271 289
rect 2559 187 2593 221
rect 2651 187 2685 203
rect 2743 187 2777 357
rect 29 221 213 255
rect 247 221 443 255
rect 477 221 627 255
rect 995 221 1041 255
rect 1075 221 1087 255
rect 1179 221 1409 255
rect 1443 221 1489 255
rect 1639 221 1731 255
rect 1765 221 1781 255
rect 2363 221 2375 255
rect 2409 221 2425 255
rect 29 255 63 357
rect 995 255 1029 357
rect 1455 255 1489 289
rect 1639 255 1673 289
rect 1823 255 1857 289
rect 811 289 857 323
rect 891 289 907 323
rect 1225 289 1271 323
rect 1823 289 1961 323
rect 1995 289 2133 323
rect 2237 289 2317 323
rect 2455 289 2605 323
rect 2639 289 2655 323
rect 259 323 293 357
rect 1225 323 1259 425
rect 1639 323 1673 357
rect 2099 323 2133 357
rect 2283 323 2317 357
rect 121 357 155 425
rect 259 357 443 391
rect 477 357 523 391
rect 615 357 673 391
rect 707 357 723 391
rect 811 357 1133 391
rect 1167 357 1183 391
rect 1301 357 1317 391
rect 1351 357 1547 391
rect 1623 357 1639 391
rect 1673 357 1689 391
rect 1731 357 2007 391
rect 2099 357 2191 391
rect 2283 357 2455 391
rect 259 391 293 561
rect 489 391 523 425
rect 811 391 845 425
rect 1317 391 1351 493
rect 1731 391 1765 425
rect 2421 391 2455 493
rect 105 425 121 459
rect 155 425 201 459
rect 489 425 569 459
rect 799 425 845 459
rect 937 425 949 459
rect 983 425 1259 459
rect 1489 425 1765 459
rect 2237 425 2283 459
rect 2317 425 2329 459
rect 2685 425 2697 459
rect 2731 425 2747 459
rect 397 459 431 629
rect 535 459 569 493
rect 673 459 707 493
rect 1823 459 1857 493
rect 2237 459 2271 493
rect 2559 459 2593 561
rect 519 493 535 527
rect 569 493 581 527
rect 673 493 765 527
rect 799 493 845 527
rect 1209 493 1225 527
rect 1259 493 1351 527
rect 1485 493 1501 527
rect 1535 493 1547 527
rect 1581 493 1731 527
rect 1765 493 1781 527
rect 1823 493 2053 527
rect 2087 493 2103 527
rect 2179 493 2271 527
rect 2329 493 2455 527
rect 811 527 845 629
rect 995 527 1029 629
rect 2329 527 2363 629
rect 2743 527 2777 561
rect 75 545 109 561
rect 167 545 201 561
rect 2651 545 2685 561
rect 63 561 75 595
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
rect 489 595 523 629
rect 719 595 753 629
rect 1179 595 1213 629
rect 1455 595 1489 629
rect 1685 595 1719 629
rect 1777 595 1811 629
rect 2007 595 2041 629
rect 2559 595 2593 629
rect 2651 595 2685 629
rect 2743 595 2777 629
rect 627 613 661 629
rect 903 613 937 629
rect 1087 613 1121 629
rect 1271 613 1305 629
rect 1363 613 1397 629
rect 1593 613 1627 629
rect 1915 613 1949 629
rect 2099 613 2133 629
rect 2237 613 2271 629
rect 2421 613 2455 629
rect 811 629 903 663
rect 1179 629 1271 663
rect 1489 629 1593 663
rect 75 663 109 679
rect 167 663 201 799
rect 259 663 293 679
rect 397 663 431 679
rect 489 663 523 679
rect 627 663 661 799
rect 719 663 753 679
rect 903 663 937 679
rect 995 663 1029 679
rect 1087 663 1121 799
rect 1271 663 1305 679
rect 1363 663 1397 799
rect 1455 663 1489 679
rect 1593 663 1627 679
rect 1685 663 1719 679
rect 1777 663 1811 679
rect 1915 663 1949 799
rect 2007 663 2041 679
rect 2099 663 2133 799
rect 2237 663 2271 799
rect 2329 663 2363 679
rect 2421 663 2455 799
rect 2559 663 2593 679
rect 2651 663 2685 799
rect 2743 663 2777 679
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
rect 2179 799 2237 833
rect 2271 799 2329 833
rect 2363 799 2421 833
rect 2455 799 2513 833
rect 2547 799 2605 833
rect 2639 799 2697 833
rect 2731 799 2789 833
rect 2823 799 2852 833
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
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 627 85 661 119
rect 811 85 845 119
rect 1179 85 1213 119
rect 1363 85 1397 119
rect 1593 85 1627 119
rect 1823 85 1857 119
rect 2007 85 2041 119
rect 259 153 293 187
rect 397 153 431 187
rect 489 153 523 187
rect 995 153 1029 187
rect 1685 153 1719 187
rect 2237 153 2271 187
rect 627 221 661 255
rect 1087 221 1121 255
rect 1823 221 1857 255
rect 2329 221 2363 255
rect 2559 221 2593 255
rect 259 289 293 323
rect 719 289 753 323
rect 1271 289 1305 323
rect 1455 289 1489 323
rect 1639 289 1673 323
rect 2421 289 2455 323
rect 29 357 63 391
rect 581 357 615 391
rect 1547 357 1581 391
rect 2007 357 2041 391
rect 2191 357 2225 391
rect 2743 357 2777 391
rect 397 425 431 459
rect 673 425 707 459
rect 765 425 799 459
rect 903 425 937 459
rect 1455 425 1489 459
rect 1823 425 1857 459
rect 2329 425 2363 459
rect 2559 425 2593 459
rect 2651 425 2685 459
rect 581 493 615 527
rect 995 493 1029 527
rect 1547 493 1581 527
rect 2145 493 2179 527
rect 2743 493 2777 527
rect 29 561 63 595
rect 489 561 523 595
rect 719 561 753 595
rect 1179 561 1213 595
rect 1455 561 1489 595
rect 1685 561 1719 595
rect 1777 561 1811 595
rect 2007 561 2041 595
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
rect 2237 799 2271 833
rect 2329 799 2363 833
rect 2421 799 2455 833
rect 2513 799 2547 833
rect 2605 799 2639 833
rect 2697 799 2731 833
rect 2789 799 2823 833
<< metal1 >>
rect 0 -48 2852 -17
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
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2852 17
rect 0 17 2852 48
rect 615 79 673 85
rect 799 79 857 85
rect 1167 79 1225 85
rect 1351 79 1409 85
rect 1581 79 1639 85
rect 1811 79 1869 85
rect 1995 79 2053 85
rect 615 85 627 119
rect 661 85 673 88
rect 799 85 811 119
rect 845 85 857 88
rect 1167 85 1179 88
rect 1213 85 1225 119
rect 1351 85 1363 88
rect 1397 85 1409 119
rect 1581 85 1593 119
rect 1627 85 1639 88
rect 1811 85 1823 88
rect 1857 85 1869 119
rect 1995 85 2007 119
rect 2041 85 2053 88
rect 661 88 750 116
rect 845 88 1179 116
rect 1320 88 1363 119
rect 1627 88 1823 116
rect 2041 88 2682 116
rect 661 116 673 119
rect 722 116 750 156
rect 845 116 857 119
rect 1167 116 1179 119
rect 1627 116 1639 119
rect 1811 116 1823 119
rect 2041 116 2053 119
rect 2654 116 2682 419
rect 615 119 673 125
rect 799 119 857 125
rect 1167 119 1225 125
rect 1320 119 1409 125
rect 1581 119 1639 125
rect 1811 119 1869 125
rect 1995 119 2053 125
rect 1320 125 1348 156
rect 1826 125 1854 215
rect 247 147 305 153
rect 385 147 443 153
rect 477 147 535 153
rect 983 147 1041 153
rect 1673 147 1731 153
rect 2225 147 2283 153
rect 247 153 259 187
rect 293 153 305 187
rect 385 153 397 187
rect 431 153 443 187
rect 477 153 489 187
rect 523 153 535 187
rect 983 153 995 156
rect 1029 153 1041 187
rect 1673 153 1685 187
rect 1719 153 1731 187
rect 2225 153 2237 156
rect 2271 153 2283 187
rect 722 156 995 184
rect 1274 156 1348 184
rect 2056 156 2237 184
rect 983 184 995 187
rect 1274 184 1302 224
rect 2056 184 2084 224
rect 2225 184 2237 187
rect 247 187 305 193
rect 385 187 443 193
rect 477 187 535 193
rect 983 187 1041 193
rect 1673 187 1731 193
rect 2225 187 2283 193
rect 262 193 290 283
rect 400 193 428 419
rect 492 193 520 360
rect 998 193 1026 487
rect 1688 193 1716 224
rect 615 215 673 221
rect 1075 215 1133 221
rect 1811 215 1869 221
rect 2317 215 2375 221
rect 2547 215 2605 221
rect 615 221 627 255
rect 661 221 673 224
rect 1075 221 1087 255
rect 1121 221 1133 224
rect 1811 221 1823 255
rect 1857 221 1869 255
rect 2317 221 2329 224
rect 2363 221 2375 255
rect 2547 221 2559 255
rect 2593 221 2605 255
rect 661 224 934 252
rect 1121 224 1302 252
rect 1366 224 1624 252
rect 1688 224 1762 252
rect 1918 224 2084 252
rect 2148 224 2329 252
rect 661 252 673 255
rect 906 252 934 419
rect 1121 252 1133 255
rect 1182 252 1210 496
rect 1366 252 1394 292
rect 1596 252 1624 283
rect 1734 252 1762 292
rect 1918 252 1946 292
rect 2148 252 2176 292
rect 2317 252 2329 255
rect 615 255 673 261
rect 1075 255 1133 261
rect 1811 255 1869 261
rect 2317 255 2375 261
rect 2547 255 2605 261
rect 2562 261 2590 419
rect 247 283 305 289
rect 707 283 765 289
rect 1259 283 1317 289
rect 1443 283 1501 289
rect 1596 283 1685 289
rect 2409 283 2467 289
rect 247 289 259 323
rect 293 289 305 323
rect 707 289 719 323
rect 753 289 765 323
rect 1259 289 1271 323
rect 1305 289 1317 292
rect 1443 289 1455 323
rect 1489 289 1501 323
rect 1596 289 1639 320
rect 1673 289 1685 323
rect 2409 289 2421 323
rect 2455 289 2467 323
rect 1305 292 1394 320
rect 1734 292 1946 320
rect 2010 292 2176 320
rect 1305 320 1317 323
rect 1627 320 1639 323
rect 1918 320 1946 564
rect 2010 320 2038 351
rect 247 323 305 329
rect 707 323 765 329
rect 1259 323 1317 329
rect 1443 323 1501 329
rect 1627 323 1685 329
rect 2409 323 2467 329
rect 722 329 750 360
rect 1458 329 1486 419
rect 2424 329 2452 360
rect 17 351 75 357
rect 569 351 627 357
rect 1535 351 1593 357
rect 1995 351 2053 357
rect 2179 351 2237 357
rect 2731 351 2789 357
rect 17 357 29 391
rect 63 357 75 391
rect 569 357 581 360
rect 615 357 627 360
rect 1535 357 1547 391
rect 1581 357 1593 360
rect 1995 357 2007 391
rect 2041 357 2053 391
rect 2179 357 2191 391
rect 2225 357 2237 360
rect 2731 357 2743 391
rect 2777 357 2789 391
rect 492 360 581 388
rect 615 360 658 391
rect 722 360 796 388
rect 1581 360 1762 388
rect 2225 360 2452 388
rect 492 388 520 555
rect 569 388 581 391
rect 768 388 796 419
rect 1581 388 1593 391
rect 1734 388 1762 428
rect 2225 388 2268 391
rect 17 391 75 397
rect 569 391 658 397
rect 1535 391 1593 397
rect 1995 391 2053 397
rect 2179 391 2268 397
rect 2731 391 2789 397
rect 32 397 60 555
rect 630 397 658 419
rect 2240 397 2268 564
rect 2746 397 2774 487
rect 385 419 443 425
rect 630 419 719 425
rect 753 419 811 425
rect 891 419 949 425
rect 1443 419 1501 425
rect 1811 419 1869 425
rect 2317 419 2375 425
rect 2547 419 2605 425
rect 2639 419 2697 425
rect 385 425 397 459
rect 431 425 443 459
rect 630 425 673 456
rect 707 425 719 459
rect 753 425 765 459
rect 799 425 811 459
rect 891 425 903 459
rect 937 425 949 459
rect 1443 425 1455 459
rect 1489 425 1501 459
rect 1811 425 1823 428
rect 1857 425 1869 459
rect 2317 425 2329 459
rect 2363 425 2375 428
rect 2547 425 2559 459
rect 2593 425 2605 459
rect 2639 425 2651 459
rect 2685 425 2697 459
rect 1734 428 1823 456
rect 2363 428 2498 456
rect 661 456 673 459
rect 1811 456 1823 459
rect 2363 456 2375 459
rect 2470 456 2498 496
rect 385 459 443 465
rect 661 459 719 465
rect 753 459 811 465
rect 891 459 949 465
rect 1443 459 1501 465
rect 1811 459 1869 465
rect 2317 459 2375 465
rect 2547 459 2605 465
rect 2639 459 2697 465
rect 768 465 796 496
rect 2654 465 2682 496
rect 569 487 627 493
rect 983 487 1041 493
rect 1535 487 1593 493
rect 2133 487 2191 493
rect 2731 487 2789 493
rect 569 493 581 527
rect 615 493 627 496
rect 983 493 995 527
rect 1029 493 1041 496
rect 1535 493 1547 527
rect 1581 493 1593 527
rect 2133 493 2145 496
rect 2179 493 2191 527
rect 2731 493 2743 527
rect 2777 493 2789 527
rect 615 496 658 527
rect 722 496 796 524
rect 1029 496 1118 524
rect 1182 496 1302 524
rect 2010 496 2145 524
rect 2470 496 2682 524
rect 722 524 750 555
rect 1029 524 1041 527
rect 1090 524 1118 564
rect 1274 524 1302 564
rect 2010 524 2038 555
rect 2133 524 2145 527
rect 569 527 658 533
rect 983 527 1041 533
rect 1535 527 1593 533
rect 2133 527 2191 533
rect 2731 527 2789 533
rect 630 533 658 632
rect 1550 533 1578 632
rect 17 555 75 561
rect 477 555 535 561
rect 707 555 765 561
rect 1167 555 1225 561
rect 1443 555 1501 561
rect 1673 555 1731 561
rect 1765 555 1823 561
rect 1995 555 2053 561
rect 17 561 29 595
rect 63 561 75 595
rect 477 561 489 595
rect 523 561 535 595
rect 707 561 719 595
rect 753 561 765 595
rect 1167 561 1179 564
rect 1213 561 1225 595
rect 1443 561 1455 564
rect 1489 561 1501 595
rect 1673 561 1685 595
rect 1719 561 1731 595
rect 1765 561 1777 595
rect 1811 561 1823 564
rect 1995 561 2007 595
rect 2041 561 2053 595
rect 1090 564 1179 592
rect 1274 564 1455 592
rect 1811 564 1946 592
rect 2194 564 2268 592
rect 1167 592 1179 595
rect 1443 592 1455 595
rect 1811 592 1823 595
rect 2194 592 2222 632
rect 17 595 75 601
rect 477 595 535 601
rect 707 595 765 601
rect 1167 595 1225 601
rect 1443 595 1501 601
rect 1673 595 1731 601
rect 1765 595 1823 601
rect 1995 595 2053 601
rect 1688 601 1716 632
rect 630 632 1578 660
rect 1688 632 2222 660
rect 0 695 2852 733
rect 0 768 2852 799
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
rect 2179 799 2237 833
rect 2271 799 2329 833
rect 2363 799 2421 833
rect 2455 799 2513 833
rect 2547 799 2605 833
rect 2639 799 2697 833
rect 2731 799 2789 833
rect 2823 799 2852 833
rect 0 833 2852 864
<< labels >>
flabel metal1 s 0 -48 2852 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 2852 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 2852 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 2852 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 2890 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 397 153 431 187 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 397 613 431 679 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 400 156 428 184 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 811 85 845 119 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1393 221 1459 255 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 2359 221 2425 255 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1455 425 1489 459 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel metal1 s 814 88 842 116 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel metal1 s 1458 292 1486 320 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel metal1 s 2010 292 2038 320 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1317 425 1351 459 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel locali s 2037 493 2103 527 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel metal1 s 1550 360 1578 388 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel locali s 2559 221 2593 255 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel locali s 2559 545 2593 679 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel metal1 s 2562 224 2590 252 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel locali s 2743 221 2777 255 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
flabel locali s 2743 545 2777 679 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
flabel metal1 s 2746 360 2774 388 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2852 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
