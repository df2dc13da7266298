magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2522 854
<< pwell >>
rect 0 0 2484 312
<< scnmos >>
rect 123 72 153 156
rect 215 72 245 156
rect 445 72 475 156
rect 537 72 567 156
rect 813 72 843 156
rect 905 72 935 156
rect 1135 72 1165 156
rect 1227 72 1257 156
rect 1503 72 1533 200
rect 1595 72 1625 200
rect 1917 72 1947 156
rect 2009 72 2039 156
rect 2331 72 2361 200
<< scpmos >>
rect 2331 508 2361 676
rect 123 548 153 676
rect 215 548 245 676
rect 675 548 705 676
rect 445 592 475 676
rect 905 592 935 676
rect 997 592 1027 676
rect 1319 592 1349 676
rect 1411 592 1441 676
rect 1687 592 1717 676
rect 1779 592 1809 676
rect 2009 592 2039 676
rect 2101 592 2131 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 85
rect 245 72 301 85
rect 389 72 445 85
rect 475 72 537 85
rect 567 72 623 85
rect 757 72 813 85
rect 843 72 905 85
rect 935 72 991 85
rect 1079 72 1135 85
rect 1165 72 1227 156
rect 1257 72 1313 85
rect 1447 72 1503 85
rect 1533 72 1595 200
rect 1625 72 1681 85
rect 1861 72 1917 85
rect 1947 72 2009 85
rect 2039 72 2095 85
rect 2275 72 2331 85
rect 2361 72 2417 85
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
rect 757 85 765 119
rect 799 85 813 119
rect 843 85 857 119
rect 891 85 905 119
rect 935 85 949 119
rect 983 85 991 119
rect 1079 85 1087 119
rect 1121 85 1135 119
rect 1257 85 1271 119
rect 1305 85 1313 119
rect 1447 85 1455 119
rect 1489 85 1503 119
rect 1625 85 1639 119
rect 1673 85 1681 119
rect 1861 85 1869 119
rect 1903 85 1917 119
rect 1947 85 1961 119
rect 1995 85 2009 119
rect 2039 85 2053 119
rect 2087 85 2095 119
rect 2275 85 2283 119
rect 2317 85 2331 119
rect 2361 85 2375 119
rect 2409 85 2417 119
rect 67 119 123 156
rect 153 119 215 156
rect 245 119 301 156
rect 389 119 445 156
rect 475 119 537 156
rect 567 119 623 156
rect 757 119 813 156
rect 843 119 905 156
rect 935 119 991 156
rect 1079 119 1135 156
rect 1257 119 1313 156
rect 1447 119 1503 153
rect 1625 119 1681 153
rect 1861 119 1917 156
rect 1947 119 2009 156
rect 2039 119 2095 156
rect 2275 119 2331 153
rect 2361 119 2417 153
rect 1447 153 1455 187
rect 1489 153 1503 187
rect 1625 153 1639 187
rect 1673 153 1681 187
rect 2275 153 2283 187
rect 2317 153 2331 187
rect 2361 153 2375 187
rect 2409 153 2417 187
rect 1447 187 1503 200
rect 1625 187 1681 200
rect 2275 187 2331 200
rect 2361 187 2417 200
<< pdiff >>
rect 2275 508 2331 561
rect 2361 508 2417 561
rect 67 548 123 561
rect 153 548 215 561
rect 245 548 301 561
rect 619 548 675 561
rect 705 548 761 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 215 595
rect 245 561 259 595
rect 293 561 301 595
rect 619 561 627 595
rect 661 561 675 595
rect 705 561 719 595
rect 753 561 761 595
rect 2275 561 2283 595
rect 2317 561 2331 595
rect 2361 561 2375 595
rect 2409 561 2417 595
rect 389 592 445 629
rect 475 592 531 629
rect 849 592 905 629
rect 935 592 997 629
rect 1027 592 1083 629
rect 1263 592 1319 629
rect 1349 592 1411 629
rect 1441 592 1497 629
rect 1631 592 1687 629
rect 1717 592 1779 629
rect 1809 592 1865 629
rect 1953 592 2009 629
rect 2039 592 2101 629
rect 2131 592 2187 629
rect 67 595 123 629
rect 153 595 215 629
rect 245 595 301 629
rect 619 595 675 629
rect 705 595 761 629
rect 2275 595 2331 629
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
rect 849 629 857 663
rect 891 629 905 663
rect 935 629 949 663
rect 983 629 997 663
rect 1027 629 1041 663
rect 1075 629 1083 663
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
rect 1953 629 1961 663
rect 1995 629 2009 663
rect 2039 629 2053 663
rect 2087 629 2101 663
rect 2131 629 2145 663
rect 2179 629 2187 663
rect 2275 629 2283 663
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
rect 849 663 905 676
rect 935 663 997 676
rect 1027 663 1083 676
rect 1263 663 1319 676
rect 1349 663 1411 676
rect 1441 663 1497 676
rect 1631 663 1687 676
rect 1717 663 1779 676
rect 1809 663 1865 676
rect 1953 663 2009 676
rect 2039 663 2101 676
rect 2131 663 2187 676
rect 2275 663 2331 676
rect 2361 663 2417 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 445 46 475 72
rect 537 46 567 72
rect 813 46 843 72
rect 905 46 935 72
rect 1135 46 1165 72
rect 1227 46 1257 72
rect 1503 46 1533 72
rect 1595 46 1625 72
rect 1917 46 1947 72
rect 2009 46 2039 72
rect 2331 46 2361 72
rect 1767 69 1821 85
rect 1767 85 1777 119
rect 1811 85 1821 119
rect 1767 119 1821 135
rect 1779 135 1809 592
rect 123 156 153 409
rect 215 156 245 205
rect 445 156 475 205
rect 537 156 567 477
rect 813 156 843 205
rect 905 156 935 341
rect 1135 156 1165 205
rect 1227 156 1257 409
rect 1917 156 1947 341
rect 2009 156 2039 205
rect 1503 200 1533 273
rect 1595 200 1625 477
rect 2331 200 2361 409
rect 203 205 257 221
rect 433 205 487 221
rect 663 205 717 221
rect 801 205 855 221
rect 985 205 1039 221
rect 1123 205 1177 221
rect 1997 205 2051 221
rect 203 221 213 255
rect 247 221 257 255
rect 433 221 443 255
rect 477 221 487 255
rect 663 221 673 255
rect 707 221 717 255
rect 801 221 811 255
rect 845 221 855 255
rect 985 221 995 255
rect 1029 221 1039 255
rect 1123 221 1133 255
rect 1167 221 1177 255
rect 1997 221 2007 255
rect 2041 221 2051 255
rect 203 255 257 271
rect 433 255 487 271
rect 663 255 717 271
rect 801 255 855 271
rect 985 255 1039 271
rect 1123 255 1177 271
rect 1997 255 2051 271
rect 215 271 245 548
rect 675 271 705 548
rect 997 271 1027 592
rect 2009 271 2039 592
rect 1307 273 1361 289
rect 1491 273 1545 289
rect 1307 289 1317 323
rect 1351 289 1361 323
rect 1491 289 1501 323
rect 1535 289 1545 323
rect 1307 323 1361 339
rect 1491 323 1545 339
rect 1319 339 1349 592
rect 433 341 487 357
rect 893 341 947 357
rect 1675 341 1729 357
rect 1905 341 1959 357
rect 433 357 443 391
rect 477 357 487 391
rect 893 357 903 391
rect 937 357 947 391
rect 1675 357 1685 391
rect 1719 357 1729 391
rect 1905 357 1915 391
rect 1949 357 1959 391
rect 433 391 487 407
rect 893 391 947 407
rect 1675 391 1729 407
rect 1905 391 1959 407
rect 445 407 475 592
rect 1687 407 1717 592
rect 111 409 165 425
rect 1215 409 1269 425
rect 1399 409 1453 425
rect 2089 409 2143 425
rect 2319 409 2373 425
rect 111 425 121 459
rect 155 425 165 459
rect 1215 425 1225 459
rect 1259 425 1269 459
rect 1399 425 1409 459
rect 1443 425 1453 459
rect 2089 425 2099 459
rect 2133 425 2143 459
rect 2319 425 2329 459
rect 2363 425 2373 459
rect 111 459 165 475
rect 1215 459 1269 475
rect 1399 459 1453 475
rect 2089 459 2143 475
rect 2319 459 2373 475
rect 123 475 153 548
rect 1411 475 1441 592
rect 2101 475 2131 592
rect 2331 475 2361 508
rect 525 477 579 493
rect 893 477 947 493
rect 1583 477 1637 493
rect 525 493 535 527
rect 569 493 579 527
rect 893 493 903 527
rect 937 493 947 527
rect 1583 493 1593 527
rect 1627 493 1637 527
rect 525 527 579 543
rect 893 527 947 543
rect 1583 527 1637 543
rect 905 543 935 592
rect 123 676 153 702
rect 215 676 245 702
rect 445 676 475 702
rect 675 676 705 702
rect 905 676 935 702
rect 997 676 1027 702
rect 1319 676 1349 702
rect 1411 676 1441 702
rect 1687 676 1717 702
rect 1779 676 1809 702
rect 2009 676 2039 702
rect 2101 676 2131 702
rect 2331 676 2361 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 259 85 293 119
rect 397 85 431 119
rect 489 85 523 119
rect 581 85 615 119
rect 765 85 799 119
rect 857 85 891 119
rect 949 85 983 119
rect 1087 85 1121 119
rect 1271 85 1305 119
rect 1455 85 1489 119
rect 1639 85 1673 119
rect 1869 85 1903 119
rect 1961 85 1995 119
rect 2053 85 2087 119
rect 2283 85 2317 119
rect 2375 85 2409 119
rect 1455 153 1489 187
rect 1639 153 1673 187
rect 2283 153 2317 187
rect 2375 153 2409 187
<< pdiffc >>
rect 75 561 109 595
rect 167 561 201 595
rect 259 561 293 595
rect 627 561 661 595
rect 719 561 753 595
rect 2283 561 2317 595
rect 2375 561 2409 595
rect 75 629 109 663
rect 167 629 201 663
rect 259 629 293 663
rect 397 629 431 663
rect 489 629 523 663
rect 627 629 661 663
rect 719 629 753 663
rect 857 629 891 663
rect 949 629 983 663
rect 1041 629 1075 663
rect 1271 629 1305 663
rect 1363 629 1397 663
rect 1455 629 1489 663
rect 1639 629 1673 663
rect 1731 629 1765 663
rect 1823 629 1857 663
rect 1961 629 1995 663
rect 2053 629 2087 663
rect 2145 629 2179 663
rect 2283 629 2317 663
rect 2375 629 2409 663
<< polycont >>
rect 1777 85 1811 119
rect 213 221 247 255
rect 443 221 477 255
rect 673 221 707 255
rect 811 221 845 255
rect 995 221 1029 255
rect 1133 221 1167 255
rect 2007 221 2041 255
rect 1317 289 1351 323
rect 1501 289 1535 323
rect 443 357 477 391
rect 903 357 937 391
rect 1685 357 1719 391
rect 1915 357 1949 391
rect 121 425 155 459
rect 1225 425 1259 459
rect 1409 425 1443 459
rect 2099 425 2133 459
rect 2329 425 2363 459
rect 535 493 569 527
rect 903 493 937 527
rect 1593 493 1627 527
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
rect 2455 -17 2484 17
rect 167 17 201 85
rect 765 17 799 85
rect 1271 17 1305 85
rect 1455 17 1489 85
rect 2053 17 2087 85
rect 2375 17 2409 85
rect 75 69 109 85
rect 259 69 293 85
rect 397 69 431 85
rect 489 69 523 85
rect 581 69 615 85
rect 857 69 891 85
rect 949 69 983 85
rect 1087 69 1121 85
rect 1639 69 1673 85
rect 1869 69 1903 85
rect 1961 69 1995 85
rect 2283 69 2317 85
rect 615 85 627 119
rect 983 85 995 119
rect 1731 85 1777 119
rect 1811 85 1827 119
rect 75 119 109 221
rect 167 119 201 135
rect 259 119 293 153
rect 397 119 431 153
rect 489 119 523 153
rect 581 119 615 135
rect 765 119 799 135
rect 857 119 891 153
rect 949 119 983 135
rect 1087 119 1121 153
rect 1271 119 1305 135
rect 1455 119 1489 153
rect 1639 119 1673 153
rect 1731 119 1765 153
rect 1869 119 1903 153
rect 1961 119 1995 153
rect 2053 119 2087 135
rect 2283 119 2317 153
rect 2375 119 2409 153
rect 1363 187 1397 221
rect 1455 187 1489 203
rect 1639 187 1673 289
rect 2283 187 2317 289
rect 2375 187 2409 203
rect 29 221 213 255
rect 247 221 443 255
rect 477 221 493 255
rect 661 221 673 255
rect 707 221 811 255
rect 845 221 861 255
rect 903 221 949 255
rect 983 221 995 255
rect 1029 221 1133 255
rect 1167 221 1183 255
rect 1225 221 1397 255
rect 1777 221 2007 255
rect 2041 221 2145 255
rect 29 255 63 357
rect 903 255 937 289
rect 1041 255 1075 357
rect 1225 255 1259 289
rect 1777 255 1811 289
rect 719 289 937 323
rect 1133 289 1259 323
rect 1301 289 1317 323
rect 1351 289 1501 323
rect 1535 289 1551 323
rect 1593 289 1811 323
rect 1903 289 2133 323
rect 259 323 293 357
rect 719 323 753 561
rect 1133 323 1167 425
rect 1317 323 1351 425
rect 1593 323 1627 357
rect 2099 323 2133 425
rect 121 357 155 425
rect 259 357 443 391
rect 477 357 569 391
rect 887 357 903 391
rect 937 357 953 391
rect 1501 357 1627 391
rect 1669 357 1685 391
rect 1719 357 1915 391
rect 1949 357 1965 391
rect 259 391 293 561
rect 535 391 569 425
rect 903 391 937 425
rect 1501 391 1535 493
rect 1685 391 1719 425
rect 105 425 121 459
rect 155 425 201 459
rect 535 425 627 459
rect 891 425 1167 459
rect 1209 425 1225 459
rect 1259 425 1409 459
rect 1443 425 1459 459
rect 1673 425 1719 459
rect 2083 425 2099 459
rect 2133 425 2329 459
rect 2363 425 2379 459
rect 397 459 431 629
rect 535 459 569 493
rect 1961 459 1995 629
rect 519 493 535 527
rect 569 493 585 527
rect 887 493 903 527
rect 937 493 1363 527
rect 1455 493 1535 527
rect 1577 493 1593 527
rect 1627 493 1731 527
rect 1455 527 1489 629
rect 1731 527 1765 629
rect 2145 527 2179 629
rect 2283 527 2317 561
rect 75 545 109 561
rect 167 545 201 561
rect 627 545 661 561
rect 2375 545 2409 561
rect 63 561 75 595
rect 1167 561 1213 595
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
rect 489 595 523 629
rect 627 595 661 629
rect 719 595 753 629
rect 857 595 891 629
rect 949 595 983 629
rect 1179 595 1213 629
rect 1547 595 1581 629
rect 2283 595 2317 629
rect 2375 595 2409 629
rect 1041 613 1075 629
rect 1271 613 1305 629
rect 1363 613 1397 629
rect 1639 613 1673 629
rect 1823 613 1857 629
rect 2053 613 2087 629
rect 1179 629 1271 663
rect 1547 629 1639 663
rect 1857 629 1961 663
rect 75 663 109 679
rect 167 663 201 799
rect 259 663 293 679
rect 397 663 431 679
rect 489 663 523 679
rect 627 663 661 799
rect 719 663 753 679
rect 857 663 891 679
rect 949 663 983 679
rect 1041 663 1075 799
rect 1271 663 1305 679
rect 1363 663 1397 799
rect 1455 663 1489 679
rect 1639 663 1673 679
rect 1731 663 1765 679
rect 1823 663 1857 679
rect 1961 663 1995 679
rect 2053 663 2087 799
rect 2145 663 2179 679
rect 2283 663 2317 679
rect 2375 663 2409 799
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
rect 2455 799 2484 833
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
rect 627 85 661 119
rect 995 85 1029 119
rect 259 153 293 187
rect 397 153 431 187
rect 489 153 523 187
rect 857 153 891 187
rect 1087 153 1121 187
rect 1363 153 1397 187
rect 1731 153 1765 187
rect 1869 153 1903 187
rect 1961 153 1995 187
rect 627 221 661 255
rect 949 221 983 255
rect 2145 221 2179 255
rect 259 289 293 323
rect 1869 289 1903 323
rect 2283 289 2317 323
rect 29 357 63 391
rect 1041 357 1075 391
rect 397 425 431 459
rect 627 425 661 459
rect 857 425 891 459
rect 1639 425 1673 459
rect 1961 425 1995 459
rect 1363 493 1397 527
rect 1731 493 1765 527
rect 2145 493 2179 527
rect 2283 493 2317 527
rect 29 561 63 595
rect 489 561 523 595
rect 857 561 891 595
rect 949 561 983 595
rect 1133 561 1167 595
rect 1547 561 1581 595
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
<< metal1 >>
rect 0 -48 2484 -17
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
rect 2455 -17 2484 17
rect 0 17 2484 48
rect 615 79 673 85
rect 983 79 1041 85
rect 615 85 627 119
rect 661 85 673 88
rect 983 85 995 119
rect 1029 85 1041 88
rect 661 88 750 116
rect 1029 88 1900 116
rect 661 116 673 119
rect 722 116 750 224
rect 1029 116 1041 119
rect 1872 116 1900 147
rect 615 119 673 125
rect 983 119 1041 125
rect 247 147 305 153
rect 385 147 443 153
rect 477 147 535 153
rect 845 147 903 153
rect 1075 147 1133 153
rect 1351 147 1409 153
rect 1719 147 1777 153
rect 1857 147 1915 153
rect 1949 147 2007 153
rect 247 153 259 187
rect 293 153 305 187
rect 385 153 397 187
rect 431 153 443 187
rect 477 153 489 187
rect 523 153 535 156
rect 845 153 857 187
rect 891 153 903 156
rect 1075 153 1087 187
rect 1121 153 1133 187
rect 1351 153 1363 187
rect 1397 153 1409 156
rect 1719 153 1731 156
rect 1765 153 1777 187
rect 1857 153 1869 187
rect 1903 153 1915 187
rect 1949 153 1961 187
rect 1995 153 2007 187
rect 523 156 658 184
rect 891 156 980 184
rect 1397 156 1731 184
rect 523 184 535 187
rect 630 184 658 215
rect 891 184 903 187
rect 952 184 980 215
rect 1397 184 1409 187
rect 1719 184 1731 187
rect 247 187 305 193
rect 385 187 443 193
rect 477 187 535 193
rect 845 187 903 193
rect 1075 187 1133 193
rect 1351 187 1409 193
rect 1719 187 1777 193
rect 1857 187 1915 193
rect 1949 187 2007 193
rect 262 193 290 283
rect 400 193 428 419
rect 492 193 520 555
rect 1090 193 1118 292
rect 1872 193 1900 283
rect 1964 193 1992 419
rect 615 215 673 221
rect 937 215 995 221
rect 2133 215 2191 221
rect 615 221 627 255
rect 661 221 673 255
rect 937 221 949 255
rect 983 221 995 255
rect 2133 221 2145 255
rect 2179 221 2191 255
rect 722 224 842 252
rect 814 252 842 360
rect 615 255 673 261
rect 937 255 995 261
rect 2133 255 2191 261
rect 2148 261 2176 487
rect 247 283 305 289
rect 1857 283 1915 289
rect 2271 283 2329 289
rect 247 289 259 323
rect 293 289 305 323
rect 1857 289 1869 292
rect 1903 289 1915 323
rect 2271 289 2283 323
rect 2317 289 2329 323
rect 952 292 1118 320
rect 1734 292 1869 320
rect 952 320 980 360
rect 1734 320 1762 487
rect 1857 320 1869 323
rect 247 323 305 329
rect 1857 323 1915 329
rect 2271 323 2329 329
rect 2286 329 2314 487
rect 17 351 75 357
rect 1029 351 1087 357
rect 17 357 29 391
rect 63 357 75 391
rect 1029 357 1041 391
rect 1075 357 1087 391
rect 814 360 980 388
rect 952 388 980 555
rect 17 391 75 397
rect 1029 391 1087 397
rect 32 397 60 555
rect 1044 397 1072 428
rect 385 419 443 425
rect 615 419 673 425
rect 845 419 903 425
rect 1627 419 1685 425
rect 1949 419 2007 425
rect 385 425 397 459
rect 431 425 443 459
rect 615 425 627 459
rect 661 425 673 428
rect 845 425 857 428
rect 891 425 903 459
rect 1627 425 1639 459
rect 1673 425 1685 459
rect 1949 425 1961 459
rect 1995 425 2007 459
rect 661 428 857 456
rect 1044 428 1210 456
rect 1366 428 1578 456
rect 661 456 673 459
rect 845 456 857 459
rect 1182 456 1210 496
rect 1366 456 1394 487
rect 1550 456 1578 496
rect 385 459 443 465
rect 615 459 673 465
rect 845 459 903 465
rect 1627 459 1685 465
rect 1949 459 2007 465
rect 1642 465 1670 496
rect 1351 487 1409 493
rect 1719 487 1777 493
rect 2133 487 2191 493
rect 2271 487 2329 493
rect 1351 493 1363 527
rect 1397 493 1409 527
rect 1719 493 1731 527
rect 1765 493 1777 527
rect 2133 493 2145 527
rect 2179 493 2191 527
rect 2271 493 2283 527
rect 2317 493 2329 527
rect 1182 496 1302 524
rect 1550 496 1670 524
rect 1274 524 1302 564
rect 1642 524 1670 632
rect 1351 527 1409 533
rect 1719 527 1777 533
rect 2133 527 2191 533
rect 2271 527 2329 533
rect 17 555 75 561
rect 477 555 535 561
rect 845 555 903 561
rect 937 555 995 561
rect 1121 555 1179 561
rect 1535 555 1593 561
rect 17 561 29 595
rect 63 561 75 564
rect 477 561 489 595
rect 523 561 535 564
rect 845 561 857 564
rect 891 561 903 595
rect 937 561 949 595
rect 983 561 995 564
rect 1121 561 1133 564
rect 1167 561 1179 595
rect 1535 561 1547 564
rect 1581 561 1593 595
rect 63 564 428 592
rect 523 564 857 592
rect 983 564 1133 592
rect 1274 564 1547 592
rect 63 592 75 595
rect 400 592 428 632
rect 523 592 535 595
rect 845 592 857 595
rect 983 592 995 595
rect 1121 592 1133 595
rect 1535 592 1547 595
rect 17 595 75 601
rect 477 595 535 601
rect 845 595 903 601
rect 937 595 995 601
rect 1121 595 1179 601
rect 1535 595 1593 601
rect 400 632 1670 660
rect 0 695 2484 733
rect 0 768 2484 799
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
rect 2455 799 2484 833
rect 0 833 2484 864
<< labels >>
flabel metal1 s 0 -48 2484 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 2484 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 2484 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 2484 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 2522 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 397 153 431 187 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 397 613 431 679 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 400 156 428 184 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 1271 425 1305 459 0 FreeSans 200 0 0 0 SET_B
port 8 nsew signal input
flabel locali s 2283 289 2317 323 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel locali s 2283 545 2317 679 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel metal1 s 2286 292 2314 320 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2484 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
