magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2614 854
<< pwell >>
rect 0 0 2576 312
<< scnmos >>
rect 123 72 153 156
rect 353 72 383 156
rect 445 72 475 156
rect 675 72 705 200
rect 905 72 935 200
rect 997 72 1027 200
rect 1227 72 1257 156
rect 1503 72 1533 156
rect 1595 72 1625 156
rect 1871 72 1901 156
rect 1963 72 1993 156
rect 2193 72 2223 156
rect 2285 72 2315 156
<< scpmos >>
rect 767 508 797 676
rect 1687 548 1717 676
rect 1779 548 1809 676
rect 2101 548 2131 676
rect 123 592 153 676
rect 215 592 245 676
rect 445 592 475 676
rect 537 592 567 676
rect 997 592 1027 676
rect 1089 592 1119 676
rect 1319 592 1349 676
rect 1411 592 1441 676
rect 2377 592 2407 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 209 85
rect 297 72 353 85
rect 383 72 445 85
rect 475 72 531 85
rect 619 72 675 85
rect 705 72 761 85
rect 849 72 905 85
rect 935 72 997 200
rect 1027 72 1083 85
rect 1171 72 1227 85
rect 1257 72 1313 85
rect 1447 72 1503 85
rect 1533 72 1595 156
rect 1625 72 1681 85
rect 1815 72 1871 85
rect 1901 72 1963 85
rect 1993 72 2049 85
rect 2137 72 2193 85
rect 2223 72 2285 85
rect 2315 72 2371 85
rect 67 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 209 119
rect 297 85 305 119
rect 339 85 353 119
rect 383 85 397 119
rect 431 85 445 119
rect 475 85 489 119
rect 523 85 531 119
rect 619 85 627 119
rect 661 85 675 119
rect 705 85 719 119
rect 753 85 761 119
rect 849 85 857 119
rect 891 85 905 119
rect 1027 85 1041 119
rect 1075 85 1083 119
rect 1171 85 1179 119
rect 1213 85 1227 119
rect 1257 85 1271 119
rect 1305 85 1313 119
rect 1447 85 1455 119
rect 1489 85 1503 119
rect 1625 85 1639 119
rect 1673 85 1681 119
rect 1815 85 1823 119
rect 1857 85 1871 119
rect 1901 85 1915 119
rect 1949 85 1963 119
rect 1993 85 2007 119
rect 2041 85 2049 119
rect 2137 85 2145 119
rect 2179 85 2193 119
rect 2223 85 2237 119
rect 2271 85 2285 119
rect 2315 85 2329 119
rect 2363 85 2371 119
rect 67 119 123 156
rect 153 119 209 156
rect 297 119 353 156
rect 383 119 445 156
rect 475 119 531 156
rect 619 119 675 153
rect 705 119 761 153
rect 849 119 905 153
rect 1027 119 1083 153
rect 1171 119 1227 156
rect 1257 119 1313 156
rect 1447 119 1503 156
rect 1625 119 1681 156
rect 1815 119 1871 156
rect 1901 119 1963 156
rect 1993 119 2049 156
rect 2137 119 2193 156
rect 2223 119 2285 156
rect 2315 119 2371 156
rect 619 153 627 187
rect 661 153 675 187
rect 705 153 719 187
rect 753 153 761 187
rect 849 153 857 187
rect 891 153 905 187
rect 1027 153 1041 187
rect 1075 153 1083 187
rect 619 187 675 200
rect 705 187 761 200
rect 849 187 905 200
rect 1027 187 1083 200
<< pdiff >>
rect 711 508 767 561
rect 797 508 853 561
rect 1631 548 1687 561
rect 1717 548 1779 561
rect 1809 548 1865 561
rect 2045 548 2101 561
rect 2131 548 2187 561
rect 711 561 719 595
rect 753 561 767 595
rect 797 561 811 595
rect 845 561 853 595
rect 1631 561 1639 595
rect 1673 561 1687 595
rect 1717 561 1731 595
rect 1765 561 1779 595
rect 1809 561 1823 595
rect 1857 561 1865 595
rect 2045 561 2053 595
rect 2087 561 2101 595
rect 2131 561 2145 595
rect 2179 561 2187 595
rect 67 592 123 629
rect 153 592 215 629
rect 245 592 301 629
rect 389 592 445 629
rect 475 592 537 629
rect 567 592 623 629
rect 941 592 997 629
rect 1027 592 1089 629
rect 1119 592 1175 629
rect 1263 592 1319 629
rect 1349 592 1411 629
rect 1441 592 1497 629
rect 2321 592 2377 629
rect 2407 592 2463 629
rect 711 595 767 629
rect 797 595 853 629
rect 1631 595 1687 629
rect 1717 595 1779 629
rect 1809 595 1865 629
rect 2045 595 2101 629
rect 2131 595 2187 629
rect 67 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 215 663
rect 245 629 259 663
rect 293 629 301 663
rect 389 629 397 663
rect 431 629 445 663
rect 475 629 489 663
rect 523 629 537 663
rect 567 629 581 663
rect 615 629 623 663
rect 711 629 719 663
rect 753 629 767 663
rect 797 629 811 663
rect 845 629 853 663
rect 941 629 949 663
rect 983 629 997 663
rect 1027 629 1041 663
rect 1075 629 1089 663
rect 1119 629 1133 663
rect 1167 629 1175 663
rect 1263 629 1271 663
rect 1305 629 1319 663
rect 1349 629 1363 663
rect 1397 629 1411 663
rect 1441 629 1455 663
rect 1489 629 1497 663
rect 1631 629 1639 663
rect 1673 629 1687 663
rect 1717 629 1731 663
rect 1765 629 1779 663
rect 1809 629 1823 663
rect 1857 629 1865 663
rect 2045 629 2053 663
rect 2087 629 2101 663
rect 2131 629 2145 663
rect 2179 629 2187 663
rect 2321 629 2329 663
rect 2363 629 2377 663
rect 2407 629 2421 663
rect 2455 629 2463 663
rect 67 663 123 676
rect 153 663 215 676
rect 245 663 301 676
rect 389 663 445 676
rect 475 663 537 676
rect 567 663 623 676
rect 711 663 767 676
rect 797 663 853 676
rect 941 663 997 676
rect 1027 663 1089 676
rect 1119 663 1175 676
rect 1263 663 1319 676
rect 1349 663 1411 676
rect 1441 663 1497 676
rect 1631 663 1687 676
rect 1717 663 1779 676
rect 1809 663 1865 676
rect 2045 663 2101 676
rect 2131 663 2187 676
rect 2321 663 2377 676
rect 2407 663 2463 676
<< poly >>
rect 123 46 153 72
rect 353 46 383 72
rect 445 46 475 72
rect 675 46 705 72
rect 905 46 935 72
rect 997 46 1027 72
rect 1227 46 1257 72
rect 1503 46 1533 72
rect 1595 46 1625 72
rect 1871 46 1901 72
rect 1963 46 1993 72
rect 2193 46 2223 72
rect 2285 46 2315 72
rect 123 156 153 205
rect 353 156 383 341
rect 445 156 475 205
rect 1227 156 1257 477
rect 1503 156 1533 477
rect 1595 156 1625 273
rect 1871 156 1901 341
rect 1963 156 1993 205
rect 2193 156 2223 409
rect 2285 156 2315 205
rect 675 200 705 273
rect 905 200 935 341
rect 997 200 1027 477
rect 111 205 165 221
rect 433 205 487 221
rect 1399 205 1453 221
rect 1767 205 1821 221
rect 1951 205 2005 221
rect 2273 205 2327 221
rect 111 221 121 255
rect 155 221 165 255
rect 433 221 443 255
rect 477 221 487 255
rect 1399 221 1409 255
rect 1443 221 1453 255
rect 1767 221 1777 255
rect 1811 221 1821 255
rect 1951 221 1961 255
rect 1995 221 2005 255
rect 2273 221 2283 255
rect 2317 221 2327 255
rect 111 255 165 271
rect 433 255 487 271
rect 1399 255 1453 271
rect 1767 255 1821 271
rect 1951 255 2005 271
rect 2273 255 2327 271
rect 123 271 153 592
rect 1411 271 1441 592
rect 1779 271 1809 548
rect 663 273 717 289
rect 1583 273 1637 289
rect 2089 273 2143 289
rect 663 289 673 323
rect 707 289 717 323
rect 1583 289 1593 323
rect 1627 289 1637 323
rect 2089 289 2099 323
rect 2133 289 2143 323
rect 663 323 717 339
rect 1583 323 1637 339
rect 2089 323 2143 339
rect 2101 339 2131 548
rect 341 341 395 357
rect 525 341 579 357
rect 893 341 947 357
rect 1077 341 1131 357
rect 1307 341 1361 357
rect 1859 341 1913 357
rect 2365 341 2419 357
rect 341 357 351 391
rect 385 357 395 391
rect 525 357 535 391
rect 569 357 579 391
rect 893 357 903 391
rect 937 357 947 391
rect 1077 357 1087 391
rect 1121 357 1131 391
rect 1307 357 1317 391
rect 1351 357 1361 391
rect 1859 357 1869 391
rect 1903 357 1913 391
rect 2365 357 2375 391
rect 2409 357 2419 391
rect 341 391 395 407
rect 525 391 579 407
rect 893 391 947 407
rect 1077 391 1131 407
rect 1307 391 1361 407
rect 1859 391 1913 407
rect 2365 391 2419 407
rect 537 407 567 592
rect 1089 407 1119 592
rect 1319 407 1349 592
rect 2377 407 2407 592
rect 755 409 809 425
rect 1675 409 1729 425
rect 2181 409 2235 425
rect 755 425 765 459
rect 799 425 809 459
rect 1675 425 1685 459
rect 1719 425 1729 459
rect 2181 425 2191 459
rect 2225 425 2235 459
rect 755 459 809 475
rect 1675 459 1729 475
rect 2181 459 2235 475
rect 767 475 797 508
rect 1687 475 1717 548
rect 203 477 257 493
rect 433 477 487 493
rect 985 477 1039 493
rect 1215 477 1269 493
rect 1491 477 1545 493
rect 203 493 213 527
rect 247 493 257 527
rect 433 493 443 527
rect 477 493 487 527
rect 985 493 995 527
rect 1029 493 1039 527
rect 1215 493 1225 527
rect 1259 493 1269 527
rect 1491 493 1501 527
rect 1535 493 1545 527
rect 203 527 257 543
rect 433 527 487 543
rect 985 527 1039 543
rect 1215 527 1269 543
rect 1491 527 1545 543
rect 215 543 245 592
rect 445 543 475 592
rect 997 543 1027 592
rect 123 676 153 702
rect 215 676 245 702
rect 445 676 475 702
rect 537 676 567 702
rect 767 676 797 702
rect 997 676 1027 702
rect 1089 676 1119 702
rect 1319 676 1349 702
rect 1411 676 1441 702
rect 1687 676 1717 702
rect 1779 676 1809 702
rect 2101 676 2131 702
rect 2377 676 2407 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 305 85 339 119
rect 397 85 431 119
rect 489 85 523 119
rect 627 85 661 119
rect 719 85 753 119
rect 857 85 891 119
rect 1041 85 1075 119
rect 1179 85 1213 119
rect 1271 85 1305 119
rect 1455 85 1489 119
rect 1639 85 1673 119
rect 1823 85 1857 119
rect 1915 85 1949 119
rect 2007 85 2041 119
rect 2145 85 2179 119
rect 2237 85 2271 119
rect 2329 85 2363 119
rect 627 153 661 187
rect 719 153 753 187
rect 857 153 891 187
rect 1041 153 1075 187
<< pdiffc >>
rect 719 561 753 595
rect 811 561 845 595
rect 1639 561 1673 595
rect 1731 561 1765 595
rect 1823 561 1857 595
rect 2053 561 2087 595
rect 2145 561 2179 595
rect 75 629 109 663
rect 167 629 201 663
rect 259 629 293 663
rect 397 629 431 663
rect 489 629 523 663
rect 581 629 615 663
rect 719 629 753 663
rect 811 629 845 663
rect 949 629 983 663
rect 1041 629 1075 663
rect 1133 629 1167 663
rect 1271 629 1305 663
rect 1363 629 1397 663
rect 1455 629 1489 663
rect 1639 629 1673 663
rect 1731 629 1765 663
rect 1823 629 1857 663
rect 2053 629 2087 663
rect 2145 629 2179 663
rect 2329 629 2363 663
rect 2421 629 2455 663
<< polycont >>
rect 121 221 155 255
rect 443 221 477 255
rect 1409 221 1443 255
rect 1777 221 1811 255
rect 1961 221 1995 255
rect 2283 221 2317 255
rect 673 289 707 323
rect 1593 289 1627 323
rect 2099 289 2133 323
rect 351 357 385 391
rect 535 357 569 391
rect 903 357 937 391
rect 1087 357 1121 391
rect 1317 357 1351 391
rect 1869 357 1903 391
rect 2375 357 2409 391
rect 765 425 799 459
rect 1685 425 1719 459
rect 2191 425 2225 459
rect 213 493 247 527
rect 443 493 477 527
rect 995 493 1029 527
rect 1225 493 1259 527
rect 1501 493 1535 527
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
rect 2547 -17 2576 17
rect 75 17 109 85
rect 305 17 339 85
rect 627 17 661 85
rect 1041 17 1075 85
rect 1455 17 1489 85
rect 2237 17 2271 85
rect 167 69 201 85
rect 397 69 431 85
rect 489 69 523 85
rect 719 69 753 85
rect 857 69 891 85
rect 1179 69 1213 85
rect 1271 69 1305 85
rect 1639 69 1673 85
rect 1823 69 1857 85
rect 1915 69 1949 85
rect 2007 69 2041 85
rect 2145 69 2179 85
rect 2329 69 2363 85
rect 523 85 535 119
rect 1167 85 1179 119
rect 1547 85 1639 119
rect 1673 85 1823 119
rect 2041 85 2053 119
rect 2363 85 2455 119
rect 75 119 109 135
rect 167 119 201 153
rect 305 119 339 135
rect 397 119 431 153
rect 489 119 523 135
rect 627 119 661 153
rect 719 119 753 153
rect 857 119 891 153
rect 949 119 983 289
rect 1041 119 1075 153
rect 1179 119 1213 135
rect 1271 119 1305 153
rect 1455 119 1489 135
rect 1547 119 1581 153
rect 1639 119 1673 135
rect 1823 119 1857 135
rect 1915 119 1949 153
rect 2007 119 2041 135
rect 2145 119 2179 153
rect 2237 119 2271 135
rect 2329 119 2363 135
rect 2421 119 2455 153
rect 627 187 661 203
rect 719 187 753 221
rect 857 187 891 221
rect 1041 187 1075 203
rect 105 221 121 255
rect 155 221 443 255
rect 477 221 535 255
rect 1213 221 1409 255
rect 1443 221 1777 255
rect 1811 221 1827 255
rect 1945 221 1961 255
rect 1995 221 2007 255
rect 2191 221 2283 255
rect 2317 221 2547 255
rect 1777 255 1811 289
rect 1961 255 1995 289
rect 2191 255 2225 289
rect 2513 255 2547 629
rect 535 289 673 323
rect 707 289 983 323
rect 1075 289 1305 323
rect 1409 289 1593 323
rect 1627 289 1639 323
rect 1777 289 2041 323
rect 2083 289 2099 323
rect 2133 289 2149 323
rect 167 323 201 357
rect 443 323 477 425
rect 535 323 569 357
rect 903 323 937 357
rect 1271 323 1305 357
rect 1409 323 1443 357
rect 2007 323 2041 357
rect 2099 323 2133 425
rect 2283 323 2317 425
rect 167 357 247 391
rect 335 357 351 391
rect 385 357 401 391
rect 519 357 535 391
rect 569 357 585 391
rect 627 357 811 391
rect 887 357 903 391
rect 937 357 953 391
rect 995 357 1087 391
rect 1121 357 1213 391
rect 1305 357 1317 391
rect 1351 357 1443 391
rect 1581 357 1731 391
rect 1823 357 1869 391
rect 1903 357 1919 391
rect 2359 357 2375 391
rect 2409 357 2455 391
rect 213 391 247 493
rect 351 391 385 493
rect 627 391 661 425
rect 903 391 937 425
rect 995 391 1029 493
rect 1179 391 1213 425
rect 1731 391 1765 425
rect 1823 391 1857 561
rect 2421 391 2455 425
rect 75 425 121 459
rect 569 425 661 459
rect 749 425 765 459
rect 799 425 937 459
rect 1179 425 1535 459
rect 1669 425 1685 459
rect 1719 425 1765 459
rect 1915 425 2191 459
rect 2225 425 2241 459
rect 2283 425 2363 459
rect 75 459 109 629
rect 1501 459 1535 493
rect 2329 459 2363 629
rect 197 493 213 527
rect 247 493 259 527
rect 351 493 443 527
rect 477 493 615 527
rect 979 493 995 527
rect 1029 493 1045 527
rect 1209 493 1225 527
rect 1259 493 1271 527
rect 1363 493 1409 527
rect 1485 493 1501 527
rect 1535 493 1551 527
rect 581 527 615 561
rect 719 527 753 561
rect 1363 527 1397 629
rect 1639 527 1673 561
rect 2145 527 2179 561
rect 811 545 845 561
rect 1731 545 1765 561
rect 2053 545 2087 561
rect 1857 561 1869 595
rect 167 595 201 629
rect 397 595 431 629
rect 581 595 615 629
rect 719 595 753 629
rect 811 595 845 629
rect 949 595 983 629
rect 1133 595 1167 629
rect 1547 595 1581 629
rect 1639 595 1673 629
rect 1731 595 1765 629
rect 1823 595 1857 629
rect 2053 595 2087 629
rect 2145 595 2179 629
rect 259 613 293 629
rect 489 613 523 629
rect 1041 613 1075 629
rect 1271 613 1305 629
rect 1455 613 1489 629
rect 2421 613 2455 629
rect 293 629 397 663
rect 1489 629 1581 663
rect 2455 629 2547 663
rect 75 663 109 679
rect 167 663 201 679
rect 259 663 293 679
rect 397 663 431 679
rect 489 663 523 799
rect 581 663 615 679
rect 719 663 753 679
rect 811 663 845 799
rect 949 663 983 679
rect 1041 663 1075 799
rect 1133 663 1167 679
rect 1271 663 1305 799
rect 1363 663 1397 679
rect 1455 663 1489 679
rect 1639 663 1673 679
rect 1731 663 1765 799
rect 1823 663 1857 679
rect 2053 663 2087 799
rect 2145 663 2179 679
rect 2329 663 2363 679
rect 2421 663 2455 679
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
rect 2547 799 2576 833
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
rect 535 85 569 119
rect 949 85 983 119
rect 1133 85 1167 119
rect 2053 85 2087 119
rect 167 153 201 187
rect 397 153 431 187
rect 1271 153 1305 187
rect 1547 153 1581 187
rect 1915 153 1949 187
rect 2145 153 2179 187
rect 2421 153 2455 187
rect 535 221 569 255
rect 719 221 753 255
rect 857 221 891 255
rect 1179 221 1213 255
rect 2007 221 2041 255
rect 167 289 201 323
rect 443 289 477 323
rect 1041 289 1075 323
rect 1639 289 1673 323
rect 2191 289 2225 323
rect 2283 289 2317 323
rect 811 357 845 391
rect 1271 357 1305 391
rect 1547 357 1581 391
rect 1731 357 1765 391
rect 2007 357 2041 391
rect 121 425 155 459
rect 443 425 477 459
rect 535 425 569 459
rect 2421 425 2455 459
rect 259 493 293 527
rect 719 493 753 527
rect 1271 493 1305 527
rect 1409 493 1443 527
rect 1639 493 1673 527
rect 2145 493 2179 527
rect 167 561 201 595
rect 397 561 431 595
rect 581 561 615 595
rect 949 561 983 595
rect 1133 561 1167 595
rect 1547 561 1581 595
rect 1869 561 1903 595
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
<< metal1 >>
rect 0 -48 2576 -17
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
rect 2547 -17 2576 17
rect 0 17 2576 48
rect 523 79 581 85
rect 937 79 995 85
rect 1121 79 1179 85
rect 2041 79 2099 85
rect 523 85 535 88
rect 569 85 581 88
rect 937 85 949 88
rect 983 85 995 88
rect 1121 85 1133 88
rect 1167 85 1179 119
rect 2041 85 2053 119
rect 2087 85 2099 88
rect 32 88 535 116
rect 569 88 949 116
rect 983 88 1133 116
rect 2087 88 2314 116
rect 32 116 60 564
rect 523 116 535 119
rect 569 116 581 119
rect 937 116 949 119
rect 983 116 995 119
rect 1121 116 1133 119
rect 2087 116 2099 119
rect 2286 116 2314 283
rect 523 119 581 125
rect 937 119 995 125
rect 1121 119 1179 125
rect 2041 119 2099 125
rect 155 147 213 153
rect 385 147 443 153
rect 1259 147 1317 153
rect 1535 147 1593 153
rect 1903 147 1961 153
rect 2133 147 2191 153
rect 2409 147 2467 153
rect 155 153 167 187
rect 201 153 213 187
rect 385 153 397 187
rect 431 153 443 187
rect 1259 153 1271 187
rect 1305 153 1317 187
rect 1535 153 1547 156
rect 1581 153 1593 187
rect 1903 153 1915 156
rect 1949 153 1961 187
rect 2133 153 2145 156
rect 2179 153 2191 187
rect 2409 153 2421 187
rect 2455 153 2467 187
rect 538 156 1210 184
rect 1458 156 1547 184
rect 1734 156 1915 184
rect 2010 156 2145 184
rect 538 184 566 215
rect 1182 184 1210 215
rect 1458 184 1486 360
rect 1535 184 1547 187
rect 1734 184 1762 351
rect 1903 184 1915 187
rect 2010 184 2038 215
rect 2133 184 2145 187
rect 155 187 213 193
rect 385 187 443 193
rect 1259 187 1317 193
rect 1535 187 1593 193
rect 1903 187 1961 193
rect 2133 187 2191 193
rect 2409 187 2467 193
rect 170 193 198 283
rect 400 193 428 224
rect 1274 193 1302 351
rect 1918 193 1946 292
rect 2424 193 2452 360
rect 523 215 581 221
rect 707 215 765 221
rect 845 215 903 221
rect 1167 215 1225 221
rect 1995 215 2053 221
rect 523 221 535 255
rect 569 221 581 255
rect 707 221 719 224
rect 753 221 765 255
rect 845 221 857 255
rect 891 221 903 255
rect 1167 221 1179 255
rect 1213 221 1225 255
rect 1995 221 2007 255
rect 2041 221 2053 255
rect 400 224 474 252
rect 630 224 719 252
rect 446 252 474 283
rect 630 252 658 496
rect 707 252 719 255
rect 523 255 581 261
rect 707 255 765 261
rect 845 255 903 261
rect 1167 255 1225 261
rect 1995 255 2053 261
rect 860 261 888 292
rect 155 283 213 289
rect 431 283 489 289
rect 1029 283 1087 289
rect 1627 283 1685 289
rect 2179 283 2237 289
rect 2271 283 2329 289
rect 155 289 167 323
rect 201 289 213 323
rect 431 289 443 323
rect 477 289 489 323
rect 1029 289 1041 323
rect 1075 289 1087 323
rect 1627 289 1639 323
rect 1673 289 1685 323
rect 2179 289 2191 292
rect 2225 289 2237 323
rect 2271 289 2283 323
rect 2317 289 2329 323
rect 722 292 888 320
rect 1918 292 2191 320
rect 722 320 750 428
rect 2179 320 2191 323
rect 155 323 213 329
rect 431 323 489 329
rect 1029 323 1087 329
rect 1627 323 1685 329
rect 2179 323 2237 329
rect 2271 323 2329 329
rect 1044 329 1072 360
rect 1642 329 1670 487
rect 799 351 857 357
rect 1259 351 1317 357
rect 1535 351 1593 357
rect 1719 351 1777 357
rect 1995 351 2053 357
rect 799 357 811 391
rect 845 357 857 360
rect 1259 357 1271 391
rect 1305 357 1317 391
rect 1535 357 1547 391
rect 1581 357 1593 391
rect 1719 357 1731 391
rect 1765 357 1777 391
rect 1995 357 2007 391
rect 2041 357 2053 391
rect 308 360 566 388
rect 845 360 1072 388
rect 1412 360 1486 388
rect 2332 360 2452 388
rect 308 388 336 428
rect 538 388 566 419
rect 845 388 857 391
rect 1412 388 1440 428
rect 2332 388 2360 428
rect 799 391 857 397
rect 1259 391 1317 397
rect 1535 391 1593 397
rect 1719 391 1777 397
rect 1995 391 2053 397
rect 1550 397 1578 555
rect 2010 397 2038 428
rect 109 419 167 425
rect 431 419 489 425
rect 523 419 581 425
rect 2409 419 2467 425
rect 109 425 121 459
rect 155 425 167 428
rect 431 425 443 459
rect 477 425 489 459
rect 523 425 535 459
rect 569 425 581 459
rect 2409 425 2421 459
rect 2455 425 2467 428
rect 155 428 336 456
rect 722 428 842 456
rect 1182 428 1440 456
rect 2010 428 2176 456
rect 2240 428 2360 456
rect 2455 428 2498 459
rect 155 456 167 459
rect 814 456 842 564
rect 1182 456 1210 555
rect 1412 456 1440 487
rect 2148 456 2176 487
rect 2240 456 2268 564
rect 109 459 167 465
rect 431 459 489 465
rect 523 459 581 465
rect 2409 459 2498 465
rect 446 465 474 555
rect 2470 465 2498 632
rect 247 487 305 493
rect 707 487 765 493
rect 1259 487 1317 493
rect 1397 487 1455 493
rect 1627 487 1685 493
rect 2133 487 2191 493
rect 247 493 259 527
rect 293 493 305 527
rect 707 493 719 496
rect 753 493 765 527
rect 1259 493 1271 527
rect 1305 493 1317 527
rect 1397 493 1409 527
rect 1443 493 1455 527
rect 1627 493 1639 527
rect 1673 493 1685 496
rect 2133 493 2145 527
rect 2179 493 2191 527
rect 630 496 719 524
rect 1673 496 2084 524
rect 707 524 719 527
rect 1673 524 1685 527
rect 2056 524 2084 564
rect 247 527 305 533
rect 707 527 765 533
rect 1259 527 1317 533
rect 1397 527 1455 533
rect 1627 527 1685 533
rect 2133 527 2191 533
rect 262 533 290 632
rect 1274 533 1302 632
rect 155 555 213 561
rect 385 555 474 561
rect 569 555 627 561
rect 937 555 995 561
rect 1121 555 1210 561
rect 1535 555 1593 561
rect 1857 555 1915 561
rect 155 561 167 564
rect 201 561 213 595
rect 385 561 397 595
rect 431 561 474 592
rect 569 561 581 595
rect 615 561 627 564
rect 937 561 949 564
rect 983 561 995 595
rect 1121 561 1133 595
rect 1167 561 1210 592
rect 1535 561 1547 595
rect 1581 561 1593 595
rect 1857 561 1869 595
rect 1903 561 1915 595
rect 32 564 167 592
rect 615 564 949 592
rect 2056 564 2268 592
rect 155 592 167 595
rect 431 592 443 595
rect 615 592 627 595
rect 937 592 949 595
rect 1167 592 1179 595
rect 155 595 213 601
rect 385 595 443 601
rect 569 595 627 601
rect 937 595 995 601
rect 1121 595 1179 601
rect 1535 595 1593 601
rect 1857 595 1915 601
rect 1872 601 1900 632
rect 262 632 2498 660
rect 0 695 2576 733
rect 0 768 2576 799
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
rect 2547 799 2576 833
rect 0 833 2576 864
<< labels >>
flabel metal1 s 0 -48 2576 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 2576 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 2576 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 2576 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 2614 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 1915 425 1949 459 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 2053 85 2087 119 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 2329 613 2363 679 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 2056 88 2084 116 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 995 425 1029 459 0 FreeSans 200 0 0 0 SET_B
port 8 nsew signal input
flabel locali s 719 221 753 255 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel locali s 719 545 753 679 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel metal1 s 630 224 658 252 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2576 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
