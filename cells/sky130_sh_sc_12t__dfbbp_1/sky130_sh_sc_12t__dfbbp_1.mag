magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2706 854
<< pwell >>
rect 0 0 2668 312
<< scnmos >>
rect 169 72 199 156
rect 261 72 291 156
rect 491 72 521 156
rect 583 72 613 156
rect 813 72 843 200
rect 905 72 935 200
rect 1181 72 1211 156
rect 1273 72 1303 156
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
rect 169 548 199 676
rect 261 548 291 676
rect 491 592 521 676
rect 721 592 751 676
rect 997 592 1027 676
rect 1089 592 1119 676
rect 1181 592 1211 676
rect 1273 592 1303 676
rect 1365 592 1395 676
rect 1595 592 1625 676
rect 1687 592 1717 676
rect 1779 592 1809 676
rect 1871 592 1901 676
rect 1963 592 1993 676
<< ndiff >>
rect 113 72 169 85
rect 199 72 261 85
rect 291 72 347 85
rect 435 72 491 85
rect 521 72 583 85
rect 613 72 669 85
rect 757 72 813 85
rect 843 72 905 200
rect 935 72 991 85
rect 1125 72 1181 85
rect 1211 72 1273 85
rect 1303 72 1359 85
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
rect 113 85 121 119
rect 155 85 169 119
rect 199 85 213 119
rect 247 85 261 119
rect 291 85 305 119
rect 339 85 347 119
rect 435 85 443 119
rect 477 85 491 119
rect 521 85 535 119
rect 569 85 583 119
rect 613 85 627 119
rect 661 85 669 119
rect 757 85 765 119
rect 799 85 813 119
rect 935 85 949 119
rect 983 85 991 119
rect 1125 85 1133 119
rect 1167 85 1181 119
rect 1211 85 1225 119
rect 1259 85 1273 119
rect 1303 85 1317 119
rect 1351 85 1359 119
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
rect 113 119 169 156
rect 199 119 261 156
rect 291 119 347 156
rect 435 119 491 156
rect 521 119 583 156
rect 613 119 669 156
rect 757 119 813 153
rect 935 119 991 153
rect 1125 119 1181 156
rect 1211 119 1273 156
rect 1303 119 1359 156
rect 1447 119 1503 156
rect 1625 119 1687 156
rect 1809 119 1865 156
rect 1999 119 2055 153
rect 2177 119 2239 153
rect 2269 119 2325 153
rect 2413 119 2469 153
rect 2499 119 2555 153
rect 757 153 765 187
rect 799 153 813 187
rect 935 153 949 187
rect 983 153 991 187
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
rect 757 187 813 200
rect 935 187 991 200
rect 1999 187 2055 200
rect 2177 187 2239 200
rect 2269 187 2325 200
rect 2413 187 2469 200
rect 2499 187 2555 200
<< pdiff >>
rect 2183 508 2239 561
rect 2269 508 2331 561
rect 2361 508 2417 561
rect 113 548 169 561
rect 199 548 261 561
rect 291 548 347 561
rect 113 561 121 595
rect 155 561 169 595
rect 199 561 213 595
rect 247 561 261 595
rect 291 561 305 595
rect 339 561 347 595
rect 2183 561 2191 595
rect 2225 561 2239 595
rect 2269 561 2283 595
rect 2317 561 2331 595
rect 2361 561 2375 595
rect 2409 561 2417 595
rect 435 592 491 629
rect 521 592 577 629
rect 665 592 721 629
rect 751 592 807 629
rect 941 592 997 629
rect 1027 592 1089 629
rect 1119 592 1181 629
rect 1211 592 1273 629
rect 1303 592 1365 629
rect 1395 592 1451 629
rect 1539 592 1595 629
rect 1625 592 1687 629
rect 1717 592 1779 629
rect 1809 592 1871 629
rect 1901 592 1963 629
rect 1993 592 2049 629
rect 113 595 169 629
rect 199 595 261 629
rect 291 595 347 629
rect 2183 595 2239 629
rect 2269 595 2331 629
rect 2361 595 2417 629
rect 113 629 121 663
rect 155 629 169 663
rect 199 629 213 663
rect 247 629 261 663
rect 291 629 305 663
rect 339 629 347 663
rect 435 629 443 663
rect 477 629 491 663
rect 521 629 535 663
rect 569 629 577 663
rect 665 629 673 663
rect 707 629 721 663
rect 751 629 765 663
rect 799 629 807 663
rect 941 629 949 663
rect 983 629 997 663
rect 1027 629 1041 663
rect 1075 629 1089 663
rect 1119 629 1133 663
rect 1167 629 1181 663
rect 1211 629 1225 663
rect 1259 629 1273 663
rect 1303 629 1317 663
rect 1351 629 1365 663
rect 1395 629 1409 663
rect 1443 629 1451 663
rect 1539 629 1547 663
rect 1581 629 1595 663
rect 1625 629 1639 663
rect 1673 629 1687 663
rect 1717 629 1731 663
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
rect 113 663 169 676
rect 199 663 261 676
rect 291 663 347 676
rect 435 663 491 676
rect 521 663 577 676
rect 665 663 721 676
rect 751 663 807 676
rect 941 663 997 676
rect 1027 663 1089 676
rect 1119 663 1181 676
rect 1211 663 1273 676
rect 1303 663 1365 676
rect 1395 663 1451 676
rect 1539 663 1595 676
rect 1625 663 1687 676
rect 1717 663 1779 676
rect 1809 663 1871 676
rect 1901 663 1963 676
rect 1993 663 2049 676
rect 2183 663 2239 676
rect 2269 663 2331 676
rect 2361 663 2417 676
<< poly >>
rect 169 46 199 72
rect 261 46 291 72
rect 491 46 521 72
rect 583 46 613 72
rect 813 46 843 72
rect 905 46 935 72
rect 1181 46 1211 72
rect 1273 46 1303 72
rect 1503 46 1533 72
rect 1595 46 1625 72
rect 1687 46 1717 72
rect 1779 46 1809 72
rect 2055 46 2085 72
rect 2147 46 2177 72
rect 2239 46 2269 72
rect 2469 46 2499 72
rect 169 156 199 409
rect 261 156 291 205
rect 491 156 521 205
rect 583 156 613 341
rect 1181 156 1211 205
rect 1273 156 1303 477
rect 1503 156 1533 477
rect 1595 156 1625 205
rect 1687 156 1717 341
rect 1779 156 1809 477
rect 813 200 843 273
rect 905 200 935 409
rect 2055 200 2085 477
rect 2147 200 2177 273
rect 2239 200 2269 409
rect 2469 200 2499 273
rect 249 205 303 221
rect 479 205 533 221
rect 1169 205 1223 221
rect 1353 205 1407 221
rect 1583 205 1637 221
rect 1859 205 1913 221
rect 249 221 259 255
rect 293 221 303 255
rect 479 221 489 255
rect 523 221 533 255
rect 1169 221 1179 255
rect 1213 221 1223 255
rect 1353 221 1363 255
rect 1397 221 1407 255
rect 1583 221 1593 255
rect 1627 221 1637 255
rect 1859 221 1869 255
rect 1903 221 1913 255
rect 249 255 303 271
rect 479 255 533 271
rect 1169 255 1223 271
rect 1353 255 1407 271
rect 1583 255 1637 271
rect 1859 255 1913 271
rect 261 271 291 548
rect 1365 271 1395 592
rect 1595 271 1625 592
rect 1871 271 1901 592
rect 801 273 855 289
rect 985 273 1039 289
rect 2135 273 2189 289
rect 2319 273 2373 289
rect 2457 273 2511 289
rect 801 289 811 323
rect 845 289 855 323
rect 985 289 995 323
rect 1029 289 1039 323
rect 2135 289 2145 323
rect 2179 289 2189 323
rect 2319 289 2329 323
rect 2363 289 2373 323
rect 2457 289 2467 323
rect 2501 289 2511 323
rect 801 323 855 339
rect 985 323 1039 339
rect 2135 323 2189 339
rect 2319 323 2373 339
rect 2457 323 2511 339
rect 997 339 1027 592
rect 2331 339 2361 508
rect 571 341 625 357
rect 1169 341 1223 357
rect 1675 341 1729 357
rect 1951 341 2005 357
rect 571 357 581 391
rect 615 357 625 391
rect 1169 357 1179 391
rect 1213 357 1223 391
rect 1675 357 1685 391
rect 1719 357 1729 391
rect 1951 357 1961 391
rect 1995 357 2005 391
rect 571 391 625 407
rect 1169 391 1223 407
rect 1675 391 1729 407
rect 1951 391 2005 407
rect 1181 407 1211 592
rect 1687 407 1717 592
rect 1963 407 1993 592
rect 157 409 211 425
rect 893 409 947 425
rect 2227 409 2281 425
rect 157 425 167 459
rect 201 425 211 459
rect 893 425 903 459
rect 937 425 947 459
rect 2227 425 2237 459
rect 2271 425 2281 459
rect 157 459 211 475
rect 893 459 947 475
rect 2227 459 2281 475
rect 169 475 199 548
rect 2239 475 2269 508
rect 479 477 533 493
rect 709 477 763 493
rect 1077 477 1131 493
rect 1261 477 1315 493
rect 1491 477 1545 493
rect 1767 477 1821 493
rect 2043 477 2097 493
rect 479 493 489 527
rect 523 493 533 527
rect 709 493 719 527
rect 753 493 763 527
rect 1077 493 1087 527
rect 1121 493 1131 527
rect 1261 493 1271 527
rect 1305 493 1315 527
rect 1491 493 1501 527
rect 1535 493 1545 527
rect 1767 493 1777 527
rect 1811 493 1821 527
rect 2043 493 2053 527
rect 2087 493 2097 527
rect 479 527 533 543
rect 709 527 763 543
rect 1077 527 1131 543
rect 1261 527 1315 543
rect 1491 527 1545 543
rect 1767 527 1821 543
rect 2043 527 2097 543
rect 491 543 521 592
rect 721 543 751 592
rect 1089 543 1119 592
rect 1273 543 1303 592
rect 1779 543 1809 592
rect 169 676 199 702
rect 261 676 291 702
rect 491 676 521 702
rect 721 676 751 702
rect 997 676 1027 702
rect 1089 676 1119 702
rect 1181 676 1211 702
rect 1273 676 1303 702
rect 1365 676 1395 702
rect 1595 676 1625 702
rect 1687 676 1717 702
rect 1779 676 1809 702
rect 1871 676 1901 702
rect 1963 676 1993 702
rect 2239 676 2269 702
rect 2331 676 2361 702
<< ndiffc >>
rect 121 85 155 119
rect 213 85 247 119
rect 305 85 339 119
rect 443 85 477 119
rect 535 85 569 119
rect 627 85 661 119
rect 765 85 799 119
rect 949 85 983 119
rect 1133 85 1167 119
rect 1225 85 1259 119
rect 1317 85 1351 119
rect 1455 85 1489 119
rect 1639 85 1673 119
rect 1823 85 1857 119
rect 2007 85 2041 119
rect 2191 85 2225 119
rect 2283 85 2317 119
rect 2421 85 2455 119
rect 2513 85 2547 119
rect 765 153 799 187
rect 949 153 983 187
rect 2007 153 2041 187
rect 2191 153 2225 187
rect 2283 153 2317 187
rect 2421 153 2455 187
rect 2513 153 2547 187
<< pdiffc >>
rect 121 561 155 595
rect 213 561 247 595
rect 305 561 339 595
rect 2191 561 2225 595
rect 2283 561 2317 595
rect 2375 561 2409 595
rect 121 629 155 663
rect 213 629 247 663
rect 305 629 339 663
rect 443 629 477 663
rect 535 629 569 663
rect 673 629 707 663
rect 765 629 799 663
rect 949 629 983 663
rect 1041 629 1075 663
rect 1133 629 1167 663
rect 1225 629 1259 663
rect 1317 629 1351 663
rect 1409 629 1443 663
rect 1547 629 1581 663
rect 1639 629 1673 663
rect 1731 629 1765 663
rect 1823 629 1857 663
rect 1915 629 1949 663
rect 2007 629 2041 663
rect 2191 629 2225 663
rect 2283 629 2317 663
rect 2375 629 2409 663
<< polycont >>
rect 259 221 293 255
rect 489 221 523 255
rect 1179 221 1213 255
rect 1363 221 1397 255
rect 1593 221 1627 255
rect 1869 221 1903 255
rect 811 289 845 323
rect 995 289 1029 323
rect 2145 289 2179 323
rect 2329 289 2363 323
rect 2467 289 2501 323
rect 581 357 615 391
rect 1179 357 1213 391
rect 1685 357 1719 391
rect 1961 357 1995 391
rect 167 425 201 459
rect 903 425 937 459
rect 2237 425 2271 459
rect 489 493 523 527
rect 719 493 753 527
rect 1087 493 1121 527
rect 1271 493 1305 527
rect 1501 493 1535 527
rect 1777 493 1811 527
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
rect 2639 -17 2668 17
rect 213 17 247 85
rect 949 17 983 85
rect 1639 17 1673 85
rect 2191 17 2225 85
rect 2513 17 2547 85
rect 121 69 155 85
rect 305 69 339 85
rect 443 69 477 85
rect 535 69 569 85
rect 627 69 661 85
rect 765 69 799 85
rect 1133 69 1167 85
rect 1225 69 1259 85
rect 1317 69 1351 85
rect 1455 69 1489 85
rect 1823 69 1857 85
rect 2007 69 2041 85
rect 2283 69 2317 85
rect 2421 69 2455 85
rect 661 85 673 119
rect 799 85 857 119
rect 1351 85 1363 119
rect 1489 85 1547 119
rect 1731 85 1823 119
rect 121 119 155 153
rect 213 119 247 135
rect 305 119 339 153
rect 443 119 477 153
rect 535 119 569 153
rect 627 119 661 135
rect 765 119 799 153
rect 949 119 983 153
rect 1133 119 1167 153
rect 1225 119 1259 153
rect 1317 119 1351 135
rect 1455 119 1489 135
rect 1639 119 1673 135
rect 1731 119 1765 221
rect 1823 119 1857 135
rect 2007 119 2041 153
rect 2191 119 2225 153
rect 2283 119 2317 153
rect 2421 119 2455 153
rect 2513 119 2547 153
rect 765 187 799 203
rect 949 187 983 203
rect 1041 187 1075 221
rect 2007 187 2041 221
rect 2191 187 2225 203
rect 2283 187 2317 221
rect 2421 187 2455 221
rect 2513 187 2547 203
rect 247 221 259 255
rect 293 221 309 255
rect 473 221 489 255
rect 523 221 539 255
rect 1041 221 1179 255
rect 1213 221 1363 255
rect 1397 221 1413 255
rect 1577 221 1593 255
rect 1627 221 1673 255
rect 1853 221 1869 255
rect 1903 221 1919 255
rect 259 255 293 289
rect 489 255 523 289
rect 673 255 707 289
rect 1639 255 1673 289
rect 1869 255 1903 289
rect 213 289 581 323
rect 673 289 811 323
rect 845 289 861 323
rect 937 289 995 323
rect 1029 289 1087 323
rect 1179 289 1535 323
rect 1639 289 2145 323
rect 2179 289 2195 323
rect 2283 289 2329 323
rect 2363 289 2467 323
rect 2501 289 2517 323
rect 213 323 247 357
rect 765 323 799 493
rect 1179 323 1213 357
rect 1501 323 1535 357
rect 2283 323 2317 357
rect 29 357 247 391
rect 565 357 581 391
rect 615 357 673 391
rect 949 357 1179 391
rect 1213 357 1229 391
rect 1501 357 1685 391
rect 1719 357 1735 391
rect 1945 357 1961 391
rect 1995 357 2011 391
rect 2133 357 2317 391
rect 2375 357 2421 391
rect 29 391 63 561
rect 305 391 339 425
rect 581 391 615 425
rect 949 391 983 425
rect 1271 391 1305 425
rect 1961 391 1995 425
rect 2375 391 2409 561
rect 121 425 167 459
rect 201 425 247 459
rect 305 425 431 459
rect 535 425 615 459
rect 887 425 903 459
rect 937 425 983 459
rect 1271 425 1397 459
rect 1535 425 2041 459
rect 2099 425 2237 459
rect 2271 425 2287 459
rect 305 459 339 561
rect 397 459 431 493
rect 535 459 569 493
rect 1041 459 1075 493
rect 1179 459 1213 493
rect 1363 459 1397 493
rect 2007 459 2041 493
rect 2099 459 2133 493
rect 397 493 489 527
rect 523 493 569 527
rect 661 493 719 527
rect 753 493 983 527
rect 1041 493 1087 527
rect 1121 493 1137 527
rect 1179 493 1271 527
rect 1305 493 1321 527
rect 1363 493 1501 527
rect 1535 493 1551 527
rect 1761 493 1777 527
rect 1811 493 1915 527
rect 2007 493 2053 527
rect 2087 493 2133 527
rect 949 527 983 629
rect 1915 527 1949 629
rect 2191 527 2225 561
rect 121 545 155 561
rect 213 545 247 561
rect 2283 545 2317 561
rect 29 561 121 595
rect 121 595 155 629
rect 213 595 247 629
rect 305 595 339 629
rect 443 595 477 629
rect 535 595 569 629
rect 857 595 891 629
rect 1041 595 1075 629
rect 1225 595 1259 629
rect 1317 595 1351 629
rect 1409 595 1443 629
rect 1547 595 1581 629
rect 1731 595 1765 629
rect 2191 595 2225 629
rect 2283 595 2317 629
rect 2375 595 2409 629
rect 673 613 707 629
rect 765 613 799 629
rect 1133 613 1167 629
rect 1639 613 1673 629
rect 1823 613 1857 629
rect 2007 613 2041 629
rect 799 629 891 663
rect 121 663 155 679
rect 213 663 247 799
rect 305 663 339 679
rect 443 663 477 679
rect 535 663 569 679
rect 673 663 707 799
rect 765 663 799 679
rect 949 663 983 679
rect 1041 663 1075 679
rect 1133 663 1167 799
rect 1225 663 1259 679
rect 1317 663 1351 679
rect 1409 663 1443 679
rect 1547 663 1581 679
rect 1639 663 1673 799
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
rect 673 85 707 119
rect 857 85 891 119
rect 1363 85 1397 119
rect 1547 85 1581 119
rect 121 153 155 187
rect 305 153 339 187
rect 443 153 477 187
rect 535 153 569 187
rect 1041 153 1075 187
rect 1133 153 1167 187
rect 1225 153 1259 187
rect 213 221 247 255
rect 673 221 707 255
rect 1731 221 1765 255
rect 2007 221 2041 255
rect 2283 221 2317 255
rect 2421 221 2455 255
rect 581 289 615 323
rect 903 289 937 323
rect 1087 289 1121 323
rect 305 357 339 391
rect 673 357 707 391
rect 1271 357 1305 391
rect 2099 357 2133 391
rect 2421 357 2455 391
rect 1041 425 1075 459
rect 1179 425 1213 459
rect 1501 425 1535 459
rect 627 493 661 527
rect 1915 493 1949 527
rect 2191 493 2225 527
rect 443 561 477 595
rect 535 561 569 595
rect 857 561 891 595
rect 1041 561 1075 595
rect 1225 561 1259 595
rect 1317 561 1351 595
rect 1409 561 1443 595
rect 1547 561 1581 595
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
rect 661 79 719 85
rect 845 79 903 85
rect 1351 79 1409 85
rect 1535 79 1593 85
rect 661 85 673 88
rect 707 85 719 119
rect 845 85 857 119
rect 891 85 903 88
rect 1351 85 1363 119
rect 1397 85 1409 88
rect 1535 85 1547 119
rect 1581 85 1593 88
rect 32 88 673 116
rect 891 88 1164 116
rect 1397 88 1486 116
rect 1581 88 1946 116
rect 32 116 60 496
rect 661 116 673 119
rect 891 116 903 119
rect 1136 116 1164 147
rect 1397 116 1409 119
rect 1458 116 1486 156
rect 1581 116 1593 119
rect 1918 116 1946 156
rect 661 119 719 125
rect 845 119 903 125
rect 1351 119 1409 125
rect 1535 119 1593 125
rect 109 147 167 153
rect 293 147 351 153
rect 431 147 489 153
rect 523 147 581 153
rect 1029 147 1087 153
rect 1121 147 1179 153
rect 1213 147 1271 153
rect 109 153 121 187
rect 155 153 167 156
rect 293 153 305 187
rect 339 153 351 187
rect 431 153 443 187
rect 477 153 489 187
rect 523 153 535 187
rect 569 153 581 156
rect 1029 153 1041 156
rect 1075 153 1087 187
rect 1121 153 1133 187
rect 1167 153 1179 187
rect 1213 153 1225 187
rect 1259 153 1271 156
rect 155 156 244 184
rect 569 156 612 187
rect 860 156 1041 184
rect 1259 156 1394 184
rect 1458 156 1578 184
rect 1918 156 2544 184
rect 155 184 167 187
rect 216 184 244 215
rect 860 184 888 224
rect 1029 184 1041 187
rect 1259 184 1271 187
rect 1366 184 1394 428
rect 1550 184 1578 224
rect 2516 184 2544 632
rect 109 187 167 193
rect 293 187 351 193
rect 431 187 489 193
rect 523 187 612 193
rect 1029 187 1087 193
rect 1121 187 1179 193
rect 1213 187 1271 193
rect 308 193 336 351
rect 446 193 474 555
rect 584 193 612 224
rect 1136 193 1164 224
rect 201 215 259 221
rect 661 215 719 221
rect 1719 215 1777 221
rect 1995 215 2053 221
rect 2271 215 2329 221
rect 2409 215 2467 221
rect 201 221 213 255
rect 247 221 259 255
rect 661 221 673 224
rect 707 221 719 255
rect 1719 221 1731 224
rect 1765 221 1777 255
rect 1995 221 2007 255
rect 2041 221 2053 255
rect 2271 221 2283 255
rect 2317 221 2329 255
rect 2409 221 2421 255
rect 2455 221 2467 255
rect 584 224 673 252
rect 814 224 888 252
rect 998 224 1302 252
rect 1550 224 1731 252
rect 661 252 673 255
rect 814 252 842 292
rect 998 252 1026 360
rect 1274 252 1302 351
rect 1596 252 1624 496
rect 1719 252 1731 255
rect 201 255 259 261
rect 661 255 719 261
rect 1719 255 1777 261
rect 1995 255 2053 261
rect 2271 255 2329 261
rect 2409 255 2467 261
rect 2010 261 2038 360
rect 2286 261 2314 428
rect 2424 261 2452 351
rect 569 283 627 289
rect 891 283 949 289
rect 1075 283 1133 289
rect 569 289 581 323
rect 615 289 627 323
rect 891 289 903 323
rect 937 289 949 323
rect 1075 289 1087 323
rect 1121 289 1133 292
rect 768 292 842 320
rect 1121 292 1210 320
rect 768 320 796 360
rect 1121 320 1133 323
rect 1182 320 1210 419
rect 569 323 627 329
rect 891 323 949 329
rect 1075 323 1133 329
rect 584 329 612 428
rect 906 329 934 360
rect 293 351 351 357
rect 661 351 719 357
rect 1259 351 1317 357
rect 2087 351 2145 357
rect 2409 351 2467 357
rect 293 357 305 391
rect 339 357 351 391
rect 661 357 673 391
rect 707 357 719 360
rect 1259 357 1271 391
rect 1305 357 1317 391
rect 2087 357 2099 360
rect 2133 357 2145 391
rect 2409 357 2421 391
rect 2455 357 2467 391
rect 707 360 796 388
rect 860 360 934 388
rect 998 360 1072 388
rect 2010 360 2099 388
rect 707 388 719 391
rect 860 388 888 496
rect 1044 388 1072 419
rect 2010 388 2038 496
rect 2087 388 2099 391
rect 293 391 351 397
rect 661 391 719 397
rect 1259 391 1317 397
rect 2087 391 2145 397
rect 2409 391 2467 397
rect 1029 419 1087 425
rect 1167 419 1225 425
rect 1489 419 1547 425
rect 1029 425 1041 459
rect 1075 425 1087 459
rect 1167 425 1179 459
rect 1213 425 1225 459
rect 1489 425 1501 428
rect 1535 425 1547 459
rect 584 428 750 456
rect 1366 428 1501 456
rect 2194 428 2314 456
rect 722 456 750 496
rect 1366 456 1394 496
rect 1489 456 1501 459
rect 2194 456 2222 487
rect 1029 459 1087 465
rect 1167 459 1225 465
rect 1489 459 1547 465
rect 1044 465 1072 496
rect 615 487 673 493
rect 1903 487 1961 493
rect 2179 487 2237 493
rect 615 493 627 527
rect 661 493 673 527
rect 1903 493 1915 527
rect 1949 493 1961 496
rect 2179 493 2191 527
rect 2225 493 2237 527
rect 32 496 244 524
rect 722 496 888 524
rect 952 496 1256 524
rect 1320 496 1394 524
rect 1458 496 1670 524
rect 1949 496 2038 524
rect 216 524 244 564
rect 952 524 980 564
rect 1228 524 1256 555
rect 1320 524 1348 555
rect 1458 524 1486 555
rect 1642 524 1670 564
rect 1949 524 1961 527
rect 615 527 673 533
rect 1903 527 1961 533
rect 2179 527 2237 533
rect 630 533 658 564
rect 431 555 489 561
rect 523 555 581 561
rect 845 555 903 561
rect 1029 555 1087 561
rect 1213 555 1271 561
rect 1305 555 1363 561
rect 1397 555 1486 561
rect 1535 555 1593 561
rect 1719 555 1777 561
rect 431 561 443 595
rect 477 561 489 595
rect 523 561 535 595
rect 569 561 581 564
rect 845 561 857 595
rect 891 561 903 564
rect 1029 561 1041 595
rect 1075 561 1087 595
rect 1213 561 1225 595
rect 1259 561 1271 595
rect 1305 561 1317 595
rect 1351 561 1363 595
rect 1397 561 1409 595
rect 1443 561 1486 592
rect 1535 561 1547 595
rect 1581 561 1593 595
rect 1719 561 1731 564
rect 1765 561 1777 595
rect 216 564 382 592
rect 569 564 658 592
rect 891 564 980 592
rect 1642 564 1731 592
rect 354 592 382 632
rect 569 592 581 595
rect 891 592 903 595
rect 1443 592 1455 595
rect 1719 592 1731 595
rect 431 595 489 601
rect 523 595 581 601
rect 845 595 903 601
rect 1029 595 1087 601
rect 1213 595 1271 601
rect 1305 595 1363 601
rect 1397 595 1455 601
rect 1535 595 1593 601
rect 1719 595 1777 601
rect 1044 601 1072 632
rect 1550 601 1578 632
rect 354 632 2544 660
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
flabel locali s 121 425 155 459 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 443 153 477 187 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 443 613 477 679 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 446 156 474 184 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 949 425 983 459 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1823 289 1857 323 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel locali s 2191 493 2225 527 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel locali s 2283 69 2317 203 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel metal1 s 2194 428 2222 456 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel locali s 2375 493 2409 527 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
flabel locali s 2421 69 2455 203 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
flabel metal1 s 2424 224 2452 252 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2668 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
