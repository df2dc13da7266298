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
rect 523 85 569 119
rect 1305 85 1363 119
rect 1547 85 1639 119
rect 1673 85 1823 119
rect 2041 85 2053 119
rect 75 119 109 135
rect 167 119 201 153
rect 305 119 339 135
rect 397 119 431 153
rect 489 119 569 135
rect 627 119 661 153
rect 719 119 753 153
rect 857 119 891 153
rect 1041 119 1075 153
rect 1179 119 1213 153
rect 1271 119 1305 289
rect 1455 119 1489 135
rect 1547 119 1581 153
rect 1639 119 1673 135
rect 1823 119 1857 135
rect 1915 119 1949 153
rect 2007 119 2041 135
rect 2145 119 2179 153
rect 2237 119 2271 135
rect 2329 119 2363 153
rect 535 135 569 153
rect 891 153 937 187
rect 1133 153 1213 187
rect 627 187 661 203
rect 719 187 753 221
rect 857 187 937 203
rect 1041 187 1075 203
rect 1133 187 1167 289
rect 903 203 937 289
rect 109 221 121 255
rect 155 221 443 255
rect 477 221 493 255
rect 1397 221 1409 255
rect 1443 221 1777 255
rect 1811 221 1827 255
rect 1945 221 1961 255
rect 1995 221 2011 255
rect 2087 221 2283 255
rect 2317 221 2333 255
rect 1777 255 1811 289
rect 1961 255 1995 289
rect 2283 255 2317 289
rect 259 289 305 323
rect 569 289 673 323
rect 707 289 723 323
rect 995 289 1167 323
rect 1271 289 1351 323
rect 1409 289 1455 323
rect 1577 289 1593 323
rect 1627 289 1639 323
rect 1777 289 1961 323
rect 2083 289 2099 323
rect 2133 289 2225 323
rect 2283 289 2547 323
rect 167 323 201 493
rect 259 323 293 425
rect 535 323 569 357
rect 673 323 707 357
rect 995 323 1029 357
rect 1317 323 1351 357
rect 1409 323 1443 425
rect 1593 323 1627 493
rect 2099 323 2133 357
rect 2191 323 2225 425
rect 2513 323 2547 561
rect 335 357 351 391
rect 385 357 477 391
rect 519 357 535 391
rect 569 357 585 391
rect 673 357 903 391
rect 937 357 1029 391
rect 1071 357 1087 391
rect 1121 357 1137 391
rect 1301 357 1317 391
rect 1351 357 1367 391
rect 1765 357 1869 391
rect 1903 357 1949 391
rect 2053 357 2133 391
rect 2359 357 2375 391
rect 2409 357 2425 391
rect 443 391 477 493
rect 765 391 799 425
rect 1087 391 1121 493
rect 1915 391 1949 493
rect 2053 391 2087 459
rect 2375 391 2409 493
rect 259 425 385 459
rect 661 425 707 459
rect 749 425 765 459
rect 799 425 815 459
rect 1363 425 1443 459
rect 1669 425 1685 459
rect 1719 425 1823 459
rect 2175 425 2191 459
rect 2225 425 2241 459
rect 351 459 385 561
rect 673 459 707 493
rect 903 459 937 561
rect 1179 459 1213 493
rect 1363 459 1397 561
rect 167 493 213 527
rect 247 493 259 527
rect 427 493 443 527
rect 477 493 615 527
rect 673 493 753 527
rect 979 493 995 527
rect 1029 493 1087 527
rect 1179 493 1225 527
rect 1259 493 1275 527
rect 1489 493 1501 527
rect 1535 493 1551 527
rect 1593 493 1639 527
rect 1823 493 1995 527
rect 2375 493 2421 527
rect 581 527 615 561
rect 719 527 753 561
rect 1639 527 1673 561
rect 1823 527 1857 561
rect 1961 527 1995 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 811 545 845 561
rect 1731 545 1765 561
rect 2053 545 2087 561
rect 351 561 431 595
rect 581 561 627 595
rect 937 561 983 595
rect 1133 561 1179 595
rect 1455 561 1547 595
rect 2237 561 2363 595
rect 2421 561 2547 595
rect 75 595 109 629
rect 167 595 201 629
rect 397 595 431 629
rect 581 595 615 629
rect 719 595 753 629
rect 811 595 845 629
rect 949 595 983 629
rect 1133 595 1167 629
rect 1363 595 1397 629
rect 1455 595 1489 629
rect 1639 595 1673 629
rect 1731 595 1765 629
rect 1823 595 1857 629
rect 2053 595 2087 629
rect 2145 595 2179 629
rect 2329 595 2363 629
rect 2421 595 2455 629
rect 259 613 293 629
rect 489 613 523 629
rect 1041 613 1075 629
rect 1271 613 1305 629
rect 293 629 397 663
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
rect 1363 85 1397 119
rect 2053 85 2087 119
rect 167 153 201 187
rect 397 153 431 187
rect 535 153 569 187
rect 1547 153 1581 187
rect 1915 153 1949 187
rect 2145 153 2179 187
rect 2329 153 2363 187
rect 75 221 109 255
rect 719 221 753 255
rect 1363 221 1397 255
rect 2053 221 2087 255
rect 167 289 201 323
rect 305 289 339 323
rect 535 289 569 323
rect 903 289 937 323
rect 1455 289 1489 323
rect 1639 289 1673 323
rect 1961 289 1995 323
rect 1731 357 1765 391
rect 627 425 661 459
rect 903 425 937 459
rect 1179 425 1213 459
rect 1823 425 1857 459
rect 259 493 293 527
rect 1087 493 1121 527
rect 1455 493 1489 527
rect 1639 493 1673 527
rect 2145 493 2179 527
rect 2237 493 2271 527
rect 2421 493 2455 527
rect 75 561 109 595
rect 167 561 201 595
rect 627 561 661 595
rect 903 561 937 595
rect 1179 561 1213 595
rect 1363 561 1397 595
rect 1547 561 1581 595
rect 1961 561 1995 595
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
rect 1351 79 1409 85
rect 2041 79 2099 85
rect 1351 85 1363 119
rect 1397 85 1409 88
rect 2041 85 2053 119
rect 2087 85 2099 88
rect 78 88 658 116
rect 1397 88 1670 116
rect 2087 88 2268 116
rect 78 116 106 215
rect 630 116 658 156
rect 1397 116 1409 119
rect 1642 116 1670 283
rect 2087 116 2099 119
rect 2240 116 2268 487
rect 1351 119 1409 125
rect 2041 119 2099 125
rect 155 147 213 153
rect 385 147 443 153
rect 523 147 581 153
rect 1535 147 1593 153
rect 1903 147 1961 153
rect 2133 147 2191 153
rect 2317 147 2375 153
rect 155 153 167 187
rect 201 153 213 187
rect 385 153 397 156
rect 431 153 443 187
rect 523 153 535 187
rect 569 153 581 187
rect 1535 153 1547 187
rect 1581 153 1593 187
rect 1903 153 1915 156
rect 1949 153 1961 156
rect 2133 153 2145 187
rect 2179 153 2191 187
rect 2317 153 2329 187
rect 2363 153 2375 187
rect 308 156 397 184
rect 630 156 1072 184
rect 1826 156 1915 184
rect 1949 156 2038 184
rect 308 184 336 283
rect 385 184 397 187
rect 1044 184 1072 224
rect 1826 184 1854 419
rect 1903 184 1915 187
rect 1949 184 1961 187
rect 2010 184 2038 215
rect 155 187 213 193
rect 385 187 443 193
rect 523 187 581 193
rect 1535 187 1593 193
rect 1903 187 1961 193
rect 2133 187 2191 193
rect 2317 187 2375 193
rect 170 193 198 283
rect 538 193 566 283
rect 1550 193 1578 292
rect 2148 193 2176 292
rect 2332 193 2360 564
rect 63 215 121 221
rect 707 215 765 221
rect 1351 215 1409 221
rect 2010 215 2099 221
rect 63 221 75 255
rect 109 221 121 255
rect 707 221 719 224
rect 753 221 765 255
rect 1351 221 1363 224
rect 1397 221 1409 255
rect 2010 221 2053 252
rect 2087 221 2099 255
rect 630 224 719 252
rect 1044 224 1363 252
rect 630 252 658 419
rect 707 252 719 255
rect 1351 252 1363 255
rect 2041 252 2053 255
rect 63 255 121 261
rect 707 255 765 261
rect 1351 255 1409 261
rect 2041 255 2099 261
rect 155 283 213 289
rect 293 283 351 289
rect 523 283 581 289
rect 891 283 949 289
rect 1443 283 1501 289
rect 1627 283 1685 289
rect 1949 283 2007 289
rect 155 289 167 323
rect 201 289 213 323
rect 293 289 305 323
rect 339 289 351 323
rect 523 289 535 292
rect 569 289 581 323
rect 891 289 903 323
rect 937 289 949 323
rect 1443 289 1455 323
rect 1489 289 1501 292
rect 1627 289 1639 323
rect 1673 289 1685 323
rect 1949 289 1961 323
rect 1995 289 2007 292
rect 400 292 535 320
rect 1489 292 1578 320
rect 1995 292 2176 320
rect 400 320 428 360
rect 523 320 535 323
rect 1489 320 1501 323
rect 1995 320 2007 323
rect 2148 320 2176 487
rect 155 323 213 329
rect 293 323 351 329
rect 523 323 581 329
rect 891 323 949 329
rect 1443 323 1501 329
rect 1627 323 1685 329
rect 1949 323 2007 329
rect 906 329 934 419
rect 1719 351 1777 357
rect 1719 357 1731 360
rect 1765 357 1777 391
rect 170 360 428 388
rect 1458 360 1731 388
rect 170 388 198 555
rect 1458 388 1486 428
rect 1719 388 1731 391
rect 1719 391 1777 397
rect 615 419 673 425
rect 891 419 949 425
rect 1167 419 1225 425
rect 1811 419 1869 425
rect 615 425 627 459
rect 661 425 673 459
rect 891 425 903 459
rect 937 425 949 459
rect 1167 425 1179 428
rect 1213 425 1225 428
rect 1811 425 1823 428
rect 1857 425 1869 459
rect 998 428 1179 456
rect 1213 428 1486 456
rect 1550 428 1823 456
rect 998 456 1026 496
rect 1167 456 1179 459
rect 1213 456 1225 459
rect 1550 456 1578 555
rect 1811 456 1823 459
rect 615 459 673 465
rect 891 459 949 465
rect 1167 459 1225 465
rect 1811 459 1869 465
rect 247 487 305 493
rect 1075 487 1133 493
rect 1443 487 1501 493
rect 1627 487 1685 493
rect 2133 487 2191 493
rect 2225 487 2283 493
rect 2409 487 2467 493
rect 247 493 259 527
rect 293 493 305 496
rect 1075 493 1087 527
rect 1121 493 1133 496
rect 1443 493 1455 496
rect 1489 493 1501 527
rect 1627 493 1639 527
rect 1673 493 1685 496
rect 2133 493 2145 527
rect 2179 493 2191 527
rect 2225 493 2237 527
rect 2271 493 2283 527
rect 2409 493 2421 527
rect 2455 493 2467 527
rect 293 496 1026 524
rect 1121 496 1455 524
rect 1673 496 2084 524
rect 293 524 305 527
rect 1121 524 1133 527
rect 1443 524 1455 527
rect 1673 524 1685 527
rect 2056 524 2084 564
rect 247 527 305 533
rect 1075 527 1133 533
rect 1443 527 1501 533
rect 1627 527 1685 533
rect 2133 527 2191 533
rect 2225 527 2283 533
rect 2409 527 2467 533
rect 1642 533 1670 632
rect 2424 533 2452 632
rect 63 555 121 561
rect 155 555 213 561
rect 615 555 673 561
rect 891 555 949 561
rect 1167 555 1225 561
rect 1351 555 1409 561
rect 1535 555 1593 561
rect 1949 555 2007 561
rect 63 561 75 595
rect 109 561 121 595
rect 155 561 167 595
rect 201 561 213 595
rect 615 561 627 595
rect 661 561 673 564
rect 891 561 903 564
rect 937 561 949 595
rect 1167 561 1179 595
rect 1213 561 1225 564
rect 1351 561 1363 564
rect 1397 561 1409 595
rect 1535 561 1547 595
rect 1581 561 1593 595
rect 1949 561 1961 595
rect 1995 561 2007 595
rect 661 564 903 592
rect 1213 564 1363 592
rect 2056 564 2360 592
rect 661 592 673 595
rect 891 592 903 595
rect 1213 592 1225 595
rect 1351 592 1363 595
rect 63 595 121 601
rect 155 595 213 601
rect 615 595 673 601
rect 891 595 949 601
rect 1167 595 1225 601
rect 1351 595 1409 601
rect 1535 595 1593 601
rect 1949 595 2007 601
rect 78 601 106 632
rect 1964 601 1992 632
rect 78 632 1670 660
rect 1964 632 2452 660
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
flabel locali s 2053 357 2087 391 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 2053 85 2087 119 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 2329 613 2363 679 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 2056 88 2084 116 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 1087 493 1121 527 0 FreeSans 200 0 0 0 SET_B
port 8 nsew signal input
flabel locali s 1485 493 1551 527 0 FreeSans 200 0 0 0 SET_B
port 8 nsew signal input
flabel metal1 s 1090 496 1118 524 0 FreeSans 200 0 0 0 SET_B
port 8 nsew signal input
flabel locali s 627 425 661 459 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel locali s 719 69 753 203 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel metal1 s 630 224 658 252 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2576 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
