magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2706 854
<< pwell >>
rect 0 0 2668 312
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
rect 1595 72 1625 156
rect 1687 72 1717 156
rect 1779 72 1809 156
rect 2055 72 2085 200
rect 2147 72 2177 200
rect 2239 72 2269 200
rect 2469 72 2499 200
<< scpmos >>
rect 2239 508 2269 676
rect 2331 508 2361 676
rect 123 548 153 676
rect 215 548 245 676
rect 445 592 475 676
rect 675 592 705 676
rect 951 592 981 676
rect 1043 592 1073 676
rect 1135 592 1165 676
rect 1227 592 1257 676
rect 1319 592 1349 676
rect 1411 592 1441 676
rect 1503 592 1533 676
rect 1779 592 1809 676
rect 1871 592 1901 676
rect 1963 592 1993 676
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
rect 1165 72 1227 85
rect 1257 72 1313 85
rect 1447 72 1503 85
rect 1533 72 1595 156
rect 1625 72 1687 85
rect 1717 72 1779 156
rect 1809 72 1865 85
rect 1999 72 2055 85
rect 2085 72 2147 200
rect 2177 72 2239 85
rect 2269 72 2325 85
rect 2413 72 2469 85
rect 2499 72 2555 85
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
rect 1165 85 1179 119
rect 1213 85 1227 119
rect 1257 85 1271 119
rect 1305 85 1313 119
rect 1447 85 1455 119
rect 1489 85 1503 119
rect 1625 85 1639 119
rect 1673 85 1687 119
rect 1809 85 1823 119
rect 1857 85 1865 119
rect 1999 85 2007 119
rect 2041 85 2055 119
rect 2177 85 2191 119
rect 2225 85 2239 119
rect 2269 85 2283 119
rect 2317 85 2325 119
rect 2413 85 2421 119
rect 2455 85 2469 119
rect 2499 85 2513 119
rect 2547 85 2555 119
rect 67 119 123 156
rect 153 119 215 156
rect 245 119 301 156
rect 389 119 445 156
rect 475 119 537 156
rect 567 119 623 156
rect 711 119 767 153
rect 889 119 945 153
rect 1079 119 1135 156
rect 1165 119 1227 156
rect 1257 119 1313 156
rect 1447 119 1503 156
rect 1625 119 1687 156
rect 1809 119 1865 156
rect 1999 119 2055 153
rect 2177 119 2239 153
rect 2269 119 2325 153
rect 2413 119 2469 153
rect 2499 119 2555 153
rect 711 153 719 187
rect 753 153 767 187
rect 889 153 903 187
rect 937 153 945 187
rect 1999 153 2007 187
rect 2041 153 2055 187
rect 2177 153 2191 187
rect 2225 153 2239 187
rect 2269 153 2283 187
rect 2317 153 2325 187
rect 2413 153 2421 187
rect 2455 153 2469 187
rect 2499 153 2513 187
rect 2547 153 2555 187
rect 711 187 767 200
rect 889 187 945 200
rect 1999 187 2055 200
rect 2177 187 2239 200
rect 2269 187 2325 200
rect 2413 187 2469 200
rect 2499 187 2555 200
<< pdiff >>
rect 2183 508 2239 561
rect 2269 508 2331 561
rect 2361 508 2417 561
rect 67 548 123 561
rect 153 548 215 561
rect 245 548 301 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 215 595
rect 245 561 259 595
rect 293 561 301 595
rect 2183 561 2191 595
rect 2225 561 2239 595
rect 2269 561 2283 595
rect 2317 561 2331 595
rect 2361 561 2375 595
rect 2409 561 2417 595
rect 389 592 445 629
rect 475 592 531 629
rect 619 592 675 629
rect 705 592 761 629
rect 895 592 951 629
rect 981 592 1043 629
rect 1073 592 1135 629
rect 1165 592 1227 629
rect 1257 592 1319 629
rect 1349 592 1411 629
rect 1441 592 1503 629
rect 1533 592 1589 629
rect 1723 592 1779 629
rect 1809 592 1871 629
rect 1901 592 1963 629
rect 1993 592 2049 629
rect 67 595 123 629
rect 153 595 215 629
rect 245 595 301 629
rect 2183 595 2239 629
rect 2269 595 2331 629
rect 2361 595 2417 629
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
rect 1121 629 1135 663
rect 1165 629 1179 663
rect 1213 629 1227 663
rect 1257 629 1271 663
rect 1305 629 1319 663
rect 1349 629 1363 663
rect 1397 629 1411 663
rect 1441 629 1455 663
rect 1489 629 1503 663
rect 1533 629 1547 663
rect 1581 629 1589 663
rect 1723 629 1731 663
rect 1765 629 1779 663
rect 1809 629 1823 663
rect 1857 629 1871 663
rect 1901 629 1915 663
rect 1949 629 1963 663
rect 1993 629 2007 663
rect 2041 629 2049 663
rect 2183 629 2191 663
rect 2225 629 2239 663
rect 2269 629 2283 663
rect 2317 629 2331 663
rect 2361 629 2375 663
rect 2409 629 2417 663
rect 67 663 123 676
rect 153 663 215 676
rect 245 663 301 676
rect 389 663 445 676
rect 475 663 531 676
rect 619 663 675 676
rect 705 663 761 676
rect 895 663 951 676
rect 981 663 1043 676
rect 1073 663 1135 676
rect 1165 663 1227 676
rect 1257 663 1319 676
rect 1349 663 1411 676
rect 1441 663 1503 676
rect 1533 663 1589 676
rect 1723 663 1779 676
rect 1809 663 1871 676
rect 1901 663 1963 676
rect 1993 663 2049 676
rect 2183 663 2239 676
rect 2269 663 2331 676
rect 2361 663 2417 676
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
rect 1595 46 1625 72
rect 1687 46 1717 72
rect 1779 46 1809 72
rect 2055 46 2085 72
rect 2147 46 2177 72
rect 2239 46 2269 72
rect 2469 46 2499 72
rect 123 156 153 409
rect 215 156 245 205
rect 445 156 475 205
rect 537 156 567 341
rect 1135 156 1165 341
rect 1227 156 1257 205
rect 1503 156 1533 205
rect 1595 156 1625 477
rect 1687 156 1717 341
rect 1779 156 1809 205
rect 767 200 797 273
rect 859 200 889 477
rect 2055 200 2085 273
rect 2147 200 2177 409
rect 2239 200 2269 273
rect 2469 200 2499 409
rect 203 205 257 221
rect 433 205 487 221
rect 1031 205 1085 221
rect 1215 205 1269 221
rect 1491 205 1545 221
rect 1767 205 1821 221
rect 203 221 213 255
rect 247 221 257 255
rect 433 221 443 255
rect 477 221 487 255
rect 1031 221 1041 255
rect 1075 221 1085 255
rect 1215 221 1225 255
rect 1259 221 1269 255
rect 1491 221 1501 255
rect 1535 221 1545 255
rect 1767 221 1777 255
rect 1811 221 1821 255
rect 203 255 257 271
rect 433 255 487 271
rect 1031 255 1085 271
rect 1215 255 1269 271
rect 1491 255 1545 271
rect 1767 255 1821 271
rect 215 271 245 548
rect 1043 271 1073 592
rect 1227 271 1257 592
rect 1779 271 1809 592
rect 755 273 809 289
rect 2043 273 2097 289
rect 2227 273 2281 289
rect 755 289 765 323
rect 799 289 809 323
rect 2043 289 2053 323
rect 2087 289 2097 323
rect 2227 289 2237 323
rect 2271 289 2281 323
rect 755 323 809 339
rect 2043 323 2097 339
rect 2227 323 2281 339
rect 2239 339 2269 508
rect 525 341 579 357
rect 939 341 993 357
rect 1123 341 1177 357
rect 1307 341 1361 357
rect 1491 341 1545 357
rect 1675 341 1729 357
rect 1859 341 1913 357
rect 525 357 535 391
rect 569 357 579 391
rect 939 357 949 391
rect 983 357 993 391
rect 1123 357 1133 391
rect 1167 357 1177 391
rect 1307 357 1317 391
rect 1351 357 1361 391
rect 1491 357 1501 391
rect 1535 357 1545 391
rect 1675 357 1685 391
rect 1719 357 1729 391
rect 1859 357 1869 391
rect 1903 357 1913 391
rect 525 391 579 407
rect 939 391 993 407
rect 1123 391 1177 407
rect 1307 391 1361 407
rect 1491 391 1545 407
rect 1675 391 1729 407
rect 1859 391 1913 407
rect 951 407 981 592
rect 1319 407 1349 592
rect 1503 407 1533 592
rect 1871 407 1901 592
rect 111 409 165 425
rect 663 409 717 425
rect 2135 409 2189 425
rect 2319 409 2373 425
rect 2457 409 2511 425
rect 111 425 121 459
rect 155 425 165 459
rect 663 425 673 459
rect 707 425 717 459
rect 2135 425 2145 459
rect 2179 425 2189 459
rect 2319 425 2329 459
rect 2363 425 2373 459
rect 2457 425 2467 459
rect 2501 425 2511 459
rect 111 459 165 475
rect 663 459 717 475
rect 2135 459 2189 475
rect 2319 459 2373 475
rect 2457 459 2511 475
rect 123 475 153 548
rect 675 475 705 592
rect 2331 475 2361 508
rect 433 477 487 493
rect 847 477 901 493
rect 1123 477 1177 493
rect 1399 477 1453 493
rect 1583 477 1637 493
rect 1951 477 2005 493
rect 433 493 443 527
rect 477 493 487 527
rect 847 493 857 527
rect 891 493 901 527
rect 1123 493 1133 527
rect 1167 493 1177 527
rect 1399 493 1409 527
rect 1443 493 1453 527
rect 1583 493 1593 527
rect 1627 493 1637 527
rect 1951 493 1961 527
rect 1995 493 2005 527
rect 433 527 487 543
rect 847 527 901 543
rect 1123 527 1177 543
rect 1399 527 1453 543
rect 1583 527 1637 543
rect 1951 527 2005 543
rect 445 543 475 592
rect 1135 543 1165 592
rect 1411 543 1441 592
rect 1963 543 1993 592
rect 123 676 153 702
rect 215 676 245 702
rect 445 676 475 702
rect 675 676 705 702
rect 951 676 981 702
rect 1043 676 1073 702
rect 1135 676 1165 702
rect 1227 676 1257 702
rect 1319 676 1349 702
rect 1411 676 1441 702
rect 1503 676 1533 702
rect 1779 676 1809 702
rect 1871 676 1901 702
rect 1963 676 1993 702
rect 2239 676 2269 702
rect 2331 676 2361 702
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
rect 1179 85 1213 119
rect 1271 85 1305 119
rect 1455 85 1489 119
rect 1639 85 1673 119
rect 1823 85 1857 119
rect 2007 85 2041 119
rect 2191 85 2225 119
rect 2283 85 2317 119
rect 2421 85 2455 119
rect 2513 85 2547 119
rect 719 153 753 187
rect 903 153 937 187
rect 2007 153 2041 187
rect 2191 153 2225 187
rect 2283 153 2317 187
rect 2421 153 2455 187
rect 2513 153 2547 187
<< pdiffc >>
rect 75 561 109 595
rect 167 561 201 595
rect 259 561 293 595
rect 2191 561 2225 595
rect 2283 561 2317 595
rect 2375 561 2409 595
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
rect 1179 629 1213 663
rect 1271 629 1305 663
rect 1363 629 1397 663
rect 1455 629 1489 663
rect 1547 629 1581 663
rect 1731 629 1765 663
rect 1823 629 1857 663
rect 1915 629 1949 663
rect 2007 629 2041 663
rect 2191 629 2225 663
rect 2283 629 2317 663
rect 2375 629 2409 663
<< polycont >>
rect 213 221 247 255
rect 443 221 477 255
rect 1041 221 1075 255
rect 1225 221 1259 255
rect 1501 221 1535 255
rect 1777 221 1811 255
rect 765 289 799 323
rect 2053 289 2087 323
rect 2237 289 2271 323
rect 535 357 569 391
rect 949 357 983 391
rect 1133 357 1167 391
rect 1317 357 1351 391
rect 1501 357 1535 391
rect 1685 357 1719 391
rect 1869 357 1903 391
rect 121 425 155 459
rect 673 425 707 459
rect 2145 425 2179 459
rect 2329 425 2363 459
rect 2467 425 2501 459
rect 443 493 477 527
rect 857 493 891 527
rect 1133 493 1167 527
rect 1409 493 1443 527
rect 1593 493 1627 527
rect 1961 493 1995 527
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
rect 2639 -17 2668 17
rect 167 17 201 85
rect 903 17 937 85
rect 1639 17 1673 85
rect 2191 17 2225 85
rect 2513 17 2547 85
rect 75 69 109 85
rect 259 69 293 85
rect 397 69 431 85
rect 489 69 523 85
rect 581 69 615 85
rect 719 69 753 85
rect 1087 69 1121 85
rect 1179 69 1213 85
rect 1271 69 1305 85
rect 1455 69 1489 85
rect 1823 69 1857 85
rect 2007 69 2041 85
rect 2283 69 2317 85
rect 2421 69 2455 85
rect 753 85 811 119
rect 1029 85 1087 119
rect 1305 85 1363 119
rect 1489 85 1581 119
rect 1811 85 1823 119
rect 75 119 109 221
rect 167 119 201 135
rect 259 119 293 153
rect 397 119 431 153
rect 489 119 523 153
rect 581 119 615 221
rect 719 119 753 153
rect 903 119 937 153
rect 995 119 1029 221
rect 1087 119 1121 135
rect 1179 119 1213 153
rect 1271 119 1305 135
rect 1455 119 1489 135
rect 1547 119 1581 153
rect 1639 119 1673 135
rect 1823 119 1857 135
rect 2007 119 2041 153
rect 2191 119 2225 153
rect 2283 119 2317 153
rect 2421 119 2455 153
rect 2513 119 2547 153
rect 1915 153 2007 187
rect 2041 153 2133 187
rect 719 187 753 203
rect 903 187 937 203
rect 1915 187 1949 221
rect 2007 187 2041 203
rect 2099 187 2133 221
rect 2191 187 2225 203
rect 2283 187 2317 221
rect 2421 187 2455 289
rect 2513 187 2547 203
rect 75 221 213 255
rect 247 221 443 255
rect 477 221 493 255
rect 581 221 661 255
rect 1029 221 1041 255
rect 1075 221 1091 255
rect 1133 221 1225 255
rect 1259 221 1275 255
rect 1443 221 1501 255
rect 1535 221 1551 255
rect 1761 221 1777 255
rect 1811 221 1949 255
rect 75 255 109 357
rect 443 255 477 289
rect 627 255 661 357
rect 811 255 845 289
rect 1133 255 1167 289
rect 443 289 535 323
rect 749 289 765 323
rect 799 289 845 323
rect 995 289 1167 323
rect 1259 289 2053 323
rect 2087 289 2237 323
rect 2271 289 2287 323
rect 2421 289 2593 323
rect 259 323 293 425
rect 995 323 1029 357
rect 1961 323 1995 493
rect 2559 323 2593 493
rect 167 357 201 425
rect 397 357 535 391
rect 569 357 585 391
rect 627 357 811 391
rect 937 357 949 391
rect 983 357 1029 391
rect 1121 357 1133 391
rect 1167 357 1317 391
rect 1351 357 1367 391
rect 1485 357 1501 391
rect 1535 357 1551 391
rect 1627 357 1685 391
rect 1719 357 1735 391
rect 1853 357 1869 391
rect 1903 357 1919 391
rect 2133 357 2317 391
rect 397 391 431 425
rect 811 391 845 425
rect 1501 391 1535 425
rect 1869 391 1903 493
rect 2283 391 2317 425
rect 105 425 121 459
rect 155 425 201 459
rect 259 425 431 459
rect 569 425 673 459
rect 707 425 719 459
rect 811 425 1363 459
rect 1501 425 1581 459
rect 2099 425 2145 459
rect 2179 425 2195 459
rect 2317 425 2329 459
rect 2363 425 2467 459
rect 2501 425 2517 459
rect 259 459 293 561
rect 351 459 385 493
rect 1547 459 1581 493
rect 2099 459 2133 493
rect 351 493 443 527
rect 477 493 493 527
rect 841 493 857 527
rect 891 493 1133 527
rect 1167 493 1409 527
rect 1443 493 1455 527
rect 1547 493 1593 527
rect 1627 493 1823 527
rect 1857 493 1903 527
rect 1945 493 1961 527
rect 1995 493 2011 527
rect 2467 493 2593 527
rect 75 527 109 561
rect 2191 527 2225 561
rect 2467 527 2501 561
rect 167 545 201 561
rect 2283 545 2317 561
rect 2375 545 2409 561
rect 2409 561 2501 595
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
rect 397 595 431 629
rect 489 595 523 629
rect 719 595 753 629
rect 811 595 845 629
rect 995 595 1029 629
rect 1179 595 1213 629
rect 1271 595 1305 629
rect 1363 595 1397 629
rect 1639 595 1673 629
rect 1731 595 1765 629
rect 1915 595 1949 629
rect 2191 595 2225 629
rect 2283 595 2317 629
rect 2375 595 2409 629
rect 627 613 661 629
rect 903 613 937 629
rect 1087 613 1121 629
rect 1455 613 1489 629
rect 1547 613 1581 629
rect 1823 613 1857 629
rect 2007 613 2041 629
rect 811 629 903 663
rect 1581 629 1673 663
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
rect 1179 663 1213 679
rect 1271 663 1305 679
rect 1363 663 1397 679
rect 1455 663 1489 799
rect 1547 663 1581 679
rect 1731 663 1765 679
rect 1823 663 1857 799
rect 1915 663 1949 679
rect 2007 663 2041 799
rect 2191 663 2225 679
rect 2283 663 2317 799
rect 2375 663 2409 679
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
rect 2639 799 2668 833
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
rect 811 85 845 119
rect 995 85 1029 119
rect 1363 85 1397 119
rect 1777 85 1811 119
rect 259 153 293 187
rect 397 153 431 187
rect 489 153 523 187
rect 1179 153 1213 187
rect 1547 153 1581 187
rect 811 221 845 255
rect 995 221 1029 255
rect 1409 221 1443 255
rect 2099 221 2133 255
rect 2283 221 2317 255
rect 259 289 293 323
rect 535 289 569 323
rect 1225 289 1259 323
rect 75 357 109 391
rect 811 357 845 391
rect 903 357 937 391
rect 1087 357 1121 391
rect 1593 357 1627 391
rect 2099 357 2133 391
rect 535 425 569 459
rect 719 425 753 459
rect 1363 425 1397 459
rect 2283 425 2317 459
rect 75 493 109 527
rect 1455 493 1489 527
rect 1823 493 1857 527
rect 2099 493 2133 527
rect 2191 493 2225 527
rect 397 561 431 595
rect 489 561 523 595
rect 719 561 753 595
rect 811 561 845 595
rect 995 561 1029 595
rect 1179 561 1213 595
rect 1271 561 1305 595
rect 1363 561 1397 595
rect 1639 561 1673 595
rect 1731 561 1765 595
rect 1915 561 1949 595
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
<< metal1 >>
rect 0 -48 2668 -17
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
rect 2639 -17 2668 17
rect 0 17 2668 48
rect 799 79 857 85
rect 983 79 1041 85
rect 1351 79 1409 85
rect 1765 79 1823 85
rect 799 85 811 119
rect 845 85 857 88
rect 983 85 995 88
rect 1029 85 1041 88
rect 1351 85 1363 119
rect 1397 85 1409 88
rect 1765 85 1777 88
rect 1811 85 1823 88
rect 262 88 612 116
rect 845 88 995 116
rect 1029 88 1302 116
rect 1397 88 1777 116
rect 1811 88 2544 116
rect 262 116 290 147
rect 584 116 612 156
rect 845 116 857 119
rect 983 116 995 119
rect 1029 116 1041 119
rect 1274 116 1302 156
rect 1397 116 1409 119
rect 1765 116 1777 119
rect 1811 116 1823 119
rect 2516 116 2544 360
rect 799 119 857 125
rect 983 119 1041 125
rect 1351 119 1409 125
rect 1765 119 1823 125
rect 247 147 305 153
rect 385 147 443 153
rect 477 147 535 153
rect 1167 147 1225 153
rect 1535 147 1593 153
rect 247 153 259 187
rect 293 153 305 187
rect 385 153 397 156
rect 431 153 443 187
rect 477 153 489 187
rect 523 153 535 187
rect 1167 153 1179 187
rect 1213 153 1225 187
rect 1535 153 1547 187
rect 1581 153 1593 187
rect 354 156 397 187
rect 584 156 1118 184
rect 1274 156 1440 184
rect 1090 184 1118 351
rect 1412 184 1440 215
rect 247 187 305 193
rect 354 187 443 193
rect 477 187 535 193
rect 1167 187 1225 193
rect 1535 187 1593 193
rect 262 193 290 283
rect 354 193 382 496
rect 492 193 520 224
rect 1182 193 1210 224
rect 1550 193 1578 292
rect 799 215 857 221
rect 983 215 1041 221
rect 1397 215 1455 221
rect 2087 215 2145 221
rect 2271 215 2329 221
rect 799 221 811 224
rect 845 221 857 255
rect 983 221 995 255
rect 1029 221 1041 255
rect 1397 221 1409 255
rect 1443 221 1455 255
rect 2087 221 2099 255
rect 2133 221 2145 255
rect 2271 221 2283 224
rect 2317 221 2329 255
rect 446 224 811 252
rect 1182 224 1256 252
rect 2194 224 2283 252
rect 446 252 474 360
rect 799 252 811 255
rect 1228 252 1256 283
rect 2194 252 2222 487
rect 2271 252 2283 255
rect 799 255 857 261
rect 983 255 1041 261
rect 1397 255 1455 261
rect 2087 255 2145 261
rect 2271 255 2329 261
rect 998 261 1026 428
rect 2102 261 2130 351
rect 247 283 305 289
rect 523 283 581 289
rect 1213 283 1271 289
rect 247 289 259 323
rect 293 289 305 323
rect 523 289 535 323
rect 569 289 581 292
rect 1213 289 1225 323
rect 1259 289 1271 323
rect 569 292 612 323
rect 722 292 934 320
rect 1412 292 1716 320
rect 722 320 750 360
rect 906 320 934 351
rect 1412 320 1440 360
rect 1688 320 1716 496
rect 247 323 305 329
rect 523 323 612 329
rect 1213 323 1271 329
rect 584 329 612 360
rect 1228 329 1256 496
rect 63 351 121 357
rect 799 351 857 357
rect 891 351 949 357
rect 1075 351 1133 357
rect 1581 351 1639 357
rect 2087 351 2145 357
rect 63 357 75 391
rect 109 357 121 391
rect 799 357 811 391
rect 845 357 857 391
rect 891 357 903 391
rect 937 357 949 391
rect 1075 357 1087 391
rect 1121 357 1133 391
rect 1581 357 1593 391
rect 1627 357 1639 391
rect 2087 357 2099 391
rect 2133 357 2145 391
rect 446 360 520 388
rect 584 360 750 388
rect 1366 360 1440 388
rect 2378 360 2544 388
rect 492 388 520 419
rect 1366 388 1394 419
rect 2378 388 2406 632
rect 63 391 121 397
rect 799 391 857 397
rect 891 391 949 397
rect 1075 391 1133 397
rect 1581 391 1639 397
rect 2087 391 2145 397
rect 78 397 106 487
rect 814 397 842 428
rect 1596 397 1624 428
rect 492 419 581 425
rect 707 419 765 425
rect 1351 419 1409 425
rect 2271 419 2329 425
rect 492 425 535 459
rect 569 425 581 459
rect 707 425 719 459
rect 753 425 765 459
rect 1351 425 1363 459
rect 1397 425 1409 459
rect 2271 425 2283 459
rect 2317 425 2329 459
rect 814 428 934 456
rect 998 428 1118 456
rect 1550 428 1624 456
rect 906 456 934 564
rect 1090 456 1118 564
rect 1550 456 1578 496
rect 492 459 581 465
rect 707 459 765 465
rect 1351 459 1409 465
rect 2271 459 2329 465
rect 492 465 520 555
rect 722 465 750 496
rect 2286 465 2314 564
rect 63 487 121 493
rect 1443 487 1501 493
rect 1811 487 1869 493
rect 2087 487 2145 493
rect 2179 487 2237 493
rect 63 493 75 527
rect 109 493 121 527
rect 1443 493 1455 527
rect 1489 493 1501 496
rect 1811 493 1823 527
rect 1857 493 1869 496
rect 2087 493 2099 496
rect 2133 493 2145 527
rect 2179 493 2191 527
rect 2225 493 2237 527
rect 354 496 428 524
rect 722 496 842 524
rect 1228 496 1302 524
rect 1489 496 1578 524
rect 1642 496 1716 524
rect 1857 496 2099 524
rect 400 524 428 555
rect 814 524 842 555
rect 1274 524 1302 555
rect 1489 524 1501 527
rect 1642 524 1670 555
rect 1857 524 1869 527
rect 2087 524 2099 527
rect 63 527 121 533
rect 1443 527 1501 533
rect 1811 527 1869 533
rect 2087 527 2145 533
rect 2179 527 2237 533
rect 385 555 443 561
rect 477 555 535 561
rect 707 555 765 561
rect 799 555 857 561
rect 983 555 1041 561
rect 1167 555 1225 561
rect 1259 555 1317 561
rect 1351 555 1409 561
rect 1627 555 1685 561
rect 1719 555 1777 561
rect 1903 555 1961 561
rect 385 561 397 595
rect 431 561 443 595
rect 477 561 489 595
rect 523 561 535 595
rect 707 561 719 595
rect 753 561 765 595
rect 799 561 811 595
rect 845 561 857 595
rect 983 561 995 564
rect 1029 561 1041 595
rect 1167 561 1179 564
rect 1213 561 1225 595
rect 1259 561 1271 595
rect 1305 561 1317 595
rect 1351 561 1363 595
rect 1397 561 1409 595
rect 1627 561 1639 595
rect 1673 561 1685 595
rect 1719 561 1731 595
rect 1765 561 1777 595
rect 1903 561 1915 595
rect 1949 561 1961 564
rect 906 564 995 592
rect 1090 564 1179 592
rect 1949 564 2314 592
rect 983 592 995 595
rect 1090 592 1118 632
rect 1167 592 1179 595
rect 1949 592 1961 595
rect 385 595 443 601
rect 477 595 535 601
rect 707 595 765 601
rect 799 595 857 601
rect 983 595 1041 601
rect 1167 595 1225 601
rect 1259 595 1317 601
rect 1351 595 1409 601
rect 1627 595 1685 601
rect 1719 595 1777 601
rect 1903 595 1961 601
rect 722 601 750 632
rect 1366 601 1394 632
rect 1734 601 1762 632
rect 722 632 1118 660
rect 1366 632 2406 660
rect 0 695 2668 733
rect 0 768 2668 799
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
rect 2639 799 2668 833
rect 0 833 2668 864
<< labels >>
flabel metal1 s 0 -48 2668 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 2668 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 2668 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 2668 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 2706 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 167 357 201 391 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 397 153 431 187 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 397 613 431 679 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 354 156 382 184 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 1455 493 1489 527 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1669 357 1735 391 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel metal1 s 1458 496 1486 524 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1823 493 1857 527 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel locali s 2129 425 2195 459 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel metal1 s 1826 496 1854 524 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel locali s 2191 493 2225 527 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel locali s 2283 69 2317 203 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel metal1 s 2194 224 2222 252 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel locali s 2421 221 2455 255 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2668 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
