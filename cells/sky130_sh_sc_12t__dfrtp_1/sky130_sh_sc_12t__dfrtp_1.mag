magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2522 854
<< pwell >>
rect 0 0 2484 312
<< scnmos >>
rect 215 72 245 200
rect 445 72 475 156
rect 675 72 705 156
rect 767 72 797 156
rect 997 72 1027 200
rect 1089 72 1119 200
rect 1365 72 1395 156
rect 1457 72 1487 156
rect 1687 72 1717 156
rect 1779 72 1809 156
rect 2009 72 2039 156
rect 2101 72 2131 156
rect 2331 72 2361 156
<< scpmos >>
rect 1227 508 1257 676
rect 2009 548 2039 676
rect 2101 548 2131 676
rect 2331 548 2361 676
rect 215 592 245 676
rect 307 592 337 676
rect 583 592 613 676
rect 675 592 705 676
rect 905 592 935 676
rect 997 592 1027 676
rect 1457 592 1487 676
rect 1687 592 1717 676
rect 1779 592 1809 676
<< ndiff >>
rect 159 72 215 85
rect 245 72 301 85
rect 389 72 445 85
rect 475 72 531 85
rect 619 72 675 85
rect 705 72 767 85
rect 797 72 853 85
rect 941 72 997 85
rect 1027 72 1089 85
rect 1119 72 1175 85
rect 1309 72 1365 85
rect 1395 72 1457 85
rect 1487 72 1543 85
rect 1631 72 1687 85
rect 1717 72 1779 156
rect 1809 72 1865 85
rect 1953 72 2009 85
rect 2039 72 2101 85
rect 2131 72 2187 85
rect 2275 72 2331 85
rect 2361 72 2417 85
rect 159 85 167 119
rect 201 85 215 119
rect 245 85 259 119
rect 293 85 301 119
rect 389 85 397 119
rect 431 85 445 119
rect 475 85 489 119
rect 523 85 531 119
rect 619 85 627 119
rect 661 85 675 119
rect 705 85 719 119
rect 753 85 767 119
rect 797 85 811 119
rect 845 85 853 119
rect 941 85 949 119
rect 983 85 997 119
rect 1027 85 1041 119
rect 1075 85 1089 119
rect 1119 85 1133 119
rect 1167 85 1175 119
rect 1309 85 1317 119
rect 1351 85 1365 119
rect 1395 85 1409 119
rect 1443 85 1457 119
rect 1487 85 1501 119
rect 1535 85 1543 119
rect 1631 85 1639 119
rect 1673 85 1687 119
rect 1809 85 1823 119
rect 1857 85 1865 119
rect 1953 85 1961 119
rect 1995 85 2009 119
rect 2039 85 2053 119
rect 2087 85 2101 119
rect 2131 85 2145 119
rect 2179 85 2187 119
rect 2275 85 2283 119
rect 2317 85 2331 119
rect 2361 85 2375 119
rect 2409 85 2417 119
rect 159 119 215 153
rect 245 119 301 153
rect 389 119 445 156
rect 475 119 531 156
rect 619 119 675 156
rect 705 119 767 156
rect 797 119 853 156
rect 941 119 997 153
rect 1027 119 1089 153
rect 1119 119 1175 153
rect 1309 119 1365 156
rect 1395 119 1457 156
rect 1487 119 1543 156
rect 1631 119 1687 156
rect 1809 119 1865 156
rect 1953 119 2009 156
rect 2039 119 2101 156
rect 2131 119 2187 156
rect 2275 119 2331 156
rect 2361 119 2417 156
rect 159 153 167 187
rect 201 153 215 187
rect 245 153 259 187
rect 293 153 301 187
rect 941 153 949 187
rect 983 153 997 187
rect 1027 153 1041 187
rect 1075 153 1089 187
rect 1119 153 1133 187
rect 1167 153 1175 187
rect 159 187 215 200
rect 245 187 301 200
rect 941 187 997 200
rect 1027 187 1089 200
rect 1119 187 1175 200
<< pdiff >>
rect 1171 508 1227 561
rect 1257 508 1313 561
rect 1953 548 2009 561
rect 2039 548 2101 561
rect 2131 548 2187 561
rect 2275 548 2331 561
rect 2361 548 2417 561
rect 1171 561 1179 595
rect 1213 561 1227 595
rect 1257 561 1271 595
rect 1305 561 1313 595
rect 1953 561 1961 595
rect 1995 561 2009 595
rect 2039 561 2053 595
rect 2087 561 2101 595
rect 2131 561 2145 595
rect 2179 561 2187 595
rect 2275 561 2283 595
rect 2317 561 2331 595
rect 2361 561 2375 595
rect 2409 561 2417 595
rect 159 592 215 629
rect 245 592 307 629
rect 337 592 393 629
rect 527 592 583 629
rect 613 592 675 629
rect 705 592 761 629
rect 849 592 905 629
rect 935 592 997 629
rect 1027 592 1083 629
rect 1401 592 1457 629
rect 1487 592 1543 629
rect 1631 592 1687 629
rect 1717 592 1779 629
rect 1809 592 1865 629
rect 1171 595 1227 629
rect 1257 595 1313 629
rect 1953 595 2009 629
rect 2039 595 2101 629
rect 2131 595 2187 629
rect 2275 595 2331 629
rect 2361 595 2417 629
rect 159 629 167 663
rect 201 629 215 663
rect 245 629 259 663
rect 293 629 307 663
rect 337 629 351 663
rect 385 629 393 663
rect 527 629 535 663
rect 569 629 583 663
rect 613 629 627 663
rect 661 629 675 663
rect 705 629 719 663
rect 753 629 761 663
rect 849 629 857 663
rect 891 629 905 663
rect 935 629 949 663
rect 983 629 997 663
rect 1027 629 1041 663
rect 1075 629 1083 663
rect 1171 629 1179 663
rect 1213 629 1227 663
rect 1257 629 1271 663
rect 1305 629 1313 663
rect 1401 629 1409 663
rect 1443 629 1457 663
rect 1487 629 1501 663
rect 1535 629 1543 663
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
rect 159 663 215 676
rect 245 663 307 676
rect 337 663 393 676
rect 527 663 583 676
rect 613 663 675 676
rect 705 663 761 676
rect 849 663 905 676
rect 935 663 997 676
rect 1027 663 1083 676
rect 1171 663 1227 676
rect 1257 663 1313 676
rect 1401 663 1457 676
rect 1487 663 1543 676
rect 1631 663 1687 676
rect 1717 663 1779 676
rect 1809 663 1865 676
rect 1953 663 2009 676
rect 2039 663 2101 676
rect 2131 663 2187 676
rect 2275 663 2331 676
rect 2361 663 2417 676
<< poly >>
rect 215 46 245 72
rect 445 46 475 72
rect 675 46 705 72
rect 767 46 797 72
rect 997 46 1027 72
rect 1089 46 1119 72
rect 1365 46 1395 72
rect 1457 46 1487 72
rect 1687 46 1717 72
rect 1779 46 1809 72
rect 2009 46 2039 72
rect 2101 46 2131 72
rect 2331 46 2361 72
rect 445 156 475 477
rect 675 156 705 477
rect 767 156 797 273
rect 1365 156 1395 477
rect 1457 156 1487 205
rect 1687 156 1717 205
rect 1779 156 1809 477
rect 2009 156 2039 205
rect 2101 156 2131 409
rect 2331 156 2361 205
rect 215 200 245 273
rect 997 200 1027 477
rect 1089 200 1119 341
rect 1445 205 1499 221
rect 1675 205 1729 221
rect 1997 205 2051 221
rect 2319 205 2373 221
rect 1445 221 1455 255
rect 1489 221 1499 255
rect 1675 221 1685 255
rect 1719 221 1729 255
rect 1997 221 2007 255
rect 2041 221 2051 255
rect 2319 221 2329 255
rect 2363 221 2373 255
rect 1445 255 1499 271
rect 1675 255 1729 271
rect 1997 255 2051 271
rect 2319 255 2373 271
rect 1687 271 1717 592
rect 2009 271 2039 548
rect 2331 271 2361 548
rect 203 273 257 289
rect 571 273 625 289
rect 755 273 809 289
rect 893 273 947 289
rect 203 289 213 323
rect 247 289 257 323
rect 571 289 581 323
rect 615 289 625 323
rect 755 289 765 323
rect 799 289 809 323
rect 893 289 903 323
rect 937 289 947 323
rect 203 323 257 339
rect 571 323 625 339
rect 755 323 809 339
rect 893 323 947 339
rect 215 339 245 592
rect 583 339 613 592
rect 905 339 935 592
rect 1077 341 1131 357
rect 1215 341 1269 357
rect 1445 341 1499 357
rect 1077 357 1087 391
rect 1121 357 1131 391
rect 1215 357 1225 391
rect 1259 357 1269 391
rect 1445 357 1455 391
rect 1489 357 1499 391
rect 1077 391 1131 407
rect 1215 391 1269 407
rect 1445 391 1499 407
rect 1227 407 1257 508
rect 1457 407 1487 592
rect 2089 409 2143 425
rect 2089 425 2099 459
rect 2133 425 2143 459
rect 2089 459 2143 475
rect 2101 475 2131 548
rect 295 477 349 493
rect 433 477 487 493
rect 663 477 717 493
rect 985 477 1039 493
rect 1353 477 1407 493
rect 1767 477 1821 493
rect 295 493 305 527
rect 339 493 349 527
rect 433 493 443 527
rect 477 493 487 527
rect 663 493 673 527
rect 707 493 717 527
rect 985 493 995 527
rect 1029 493 1039 527
rect 1353 493 1363 527
rect 1397 493 1407 527
rect 1767 493 1777 527
rect 1811 493 1821 527
rect 295 527 349 543
rect 433 527 487 543
rect 663 527 717 543
rect 985 527 1039 543
rect 1353 527 1407 543
rect 1767 527 1821 543
rect 307 543 337 592
rect 675 543 705 592
rect 997 543 1027 592
rect 1779 543 1809 592
rect 215 676 245 702
rect 307 676 337 702
rect 583 676 613 702
rect 675 676 705 702
rect 905 676 935 702
rect 997 676 1027 702
rect 1227 676 1257 702
rect 1457 676 1487 702
rect 1687 676 1717 702
rect 1779 676 1809 702
rect 2009 676 2039 702
rect 2101 676 2131 702
rect 2331 676 2361 702
<< ndiffc >>
rect 167 85 201 119
rect 259 85 293 119
rect 397 85 431 119
rect 489 85 523 119
rect 627 85 661 119
rect 719 85 753 119
rect 811 85 845 119
rect 949 85 983 119
rect 1041 85 1075 119
rect 1133 85 1167 119
rect 1317 85 1351 119
rect 1409 85 1443 119
rect 1501 85 1535 119
rect 1639 85 1673 119
rect 1823 85 1857 119
rect 1961 85 1995 119
rect 2053 85 2087 119
rect 2145 85 2179 119
rect 2283 85 2317 119
rect 2375 85 2409 119
rect 167 153 201 187
rect 259 153 293 187
rect 949 153 983 187
rect 1041 153 1075 187
rect 1133 153 1167 187
<< pdiffc >>
rect 1179 561 1213 595
rect 1271 561 1305 595
rect 1961 561 1995 595
rect 2053 561 2087 595
rect 2145 561 2179 595
rect 2283 561 2317 595
rect 2375 561 2409 595
rect 167 629 201 663
rect 259 629 293 663
rect 351 629 385 663
rect 535 629 569 663
rect 627 629 661 663
rect 719 629 753 663
rect 857 629 891 663
rect 949 629 983 663
rect 1041 629 1075 663
rect 1179 629 1213 663
rect 1271 629 1305 663
rect 1409 629 1443 663
rect 1501 629 1535 663
rect 1639 629 1673 663
rect 1731 629 1765 663
rect 1823 629 1857 663
rect 1961 629 1995 663
rect 2053 629 2087 663
rect 2145 629 2179 663
rect 2283 629 2317 663
rect 2375 629 2409 663
<< polycont >>
rect 1455 221 1489 255
rect 1685 221 1719 255
rect 2007 221 2041 255
rect 2329 221 2363 255
rect 213 289 247 323
rect 581 289 615 323
rect 765 289 799 323
rect 903 289 937 323
rect 1087 357 1121 391
rect 1225 357 1259 391
rect 1455 357 1489 391
rect 2099 425 2133 459
rect 305 493 339 527
rect 443 493 477 527
rect 673 493 707 527
rect 995 493 1029 527
rect 1363 493 1397 527
rect 1777 493 1811 527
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
rect 397 17 431 85
rect 1041 17 1075 85
rect 1639 17 1673 85
rect 2053 17 2087 85
rect 2375 17 2409 85
rect 167 69 201 85
rect 259 69 293 85
rect 489 69 523 85
rect 627 69 661 85
rect 719 69 753 85
rect 811 69 845 85
rect 949 69 983 85
rect 1133 69 1167 85
rect 1317 69 1351 85
rect 1409 69 1443 85
rect 1501 69 1535 85
rect 1823 69 1857 85
rect 1961 69 1995 85
rect 2145 69 2179 85
rect 2283 69 2317 85
rect 293 85 305 119
rect 523 85 627 119
rect 937 85 949 119
rect 1225 85 1317 119
rect 1535 85 1547 119
rect 1811 85 1823 119
rect 167 119 201 153
rect 259 119 293 153
rect 397 119 431 135
rect 489 119 523 153
rect 627 119 661 135
rect 719 119 753 221
rect 811 119 845 221
rect 949 119 983 153
rect 1041 119 1075 153
rect 1133 119 1167 153
rect 1225 119 1259 153
rect 1317 119 1351 135
rect 1409 119 1443 153
rect 1501 119 1535 135
rect 1639 119 1673 135
rect 1823 119 1857 135
rect 1961 119 1995 153
rect 2053 119 2087 135
rect 2145 119 2179 357
rect 2283 119 2317 153
rect 2375 119 2409 135
rect 75 153 167 187
rect 75 187 109 289
rect 167 187 201 203
rect 259 187 293 203
rect 949 187 983 203
rect 1041 187 1075 203
rect 1133 187 1167 221
rect 351 221 627 255
rect 661 221 753 255
rect 1225 221 1455 255
rect 1489 221 1593 255
rect 1669 221 1685 255
rect 1719 221 1735 255
rect 1903 221 2007 255
rect 2041 221 2057 255
rect 2313 221 2329 255
rect 2363 221 2455 255
rect 351 255 385 289
rect 1225 255 1259 289
rect 1685 255 1719 289
rect 1777 255 1811 289
rect 2421 255 2455 323
rect 75 289 155 323
rect 197 289 213 323
rect 247 289 385 323
rect 565 289 581 323
rect 615 289 765 323
rect 799 289 903 323
rect 937 289 1259 323
rect 1443 289 1719 323
rect 1777 289 2087 323
rect 2283 289 2329 323
rect 121 323 155 357
rect 1317 323 1351 357
rect 2053 323 2087 425
rect 2283 323 2317 425
rect 121 357 201 391
rect 397 357 845 391
rect 1071 357 1087 391
rect 1121 357 1225 391
rect 1259 357 1351 391
rect 1439 357 1455 391
rect 1489 357 1535 391
rect 1777 357 1995 391
rect 167 391 201 493
rect 397 391 431 493
rect 811 391 845 425
rect 1087 391 1121 425
rect 1317 391 1351 425
rect 1501 391 1535 425
rect 1777 391 1811 493
rect 1961 391 1995 425
rect 903 425 1121 459
rect 1317 425 1363 459
rect 1455 425 1501 459
rect 2053 425 2099 459
rect 2133 425 2317 459
rect 903 459 937 493
rect 1179 459 1213 561
rect 1455 459 1489 493
rect 1961 459 1995 561
rect 2283 459 2317 561
rect 167 493 305 527
rect 339 493 443 527
rect 477 493 493 527
rect 569 493 673 527
rect 707 493 723 527
rect 857 493 937 527
rect 979 493 995 527
rect 1029 493 1087 527
rect 1347 493 1363 527
rect 1397 493 1489 527
rect 1761 493 1777 527
rect 1811 493 1827 527
rect 167 527 201 629
rect 857 527 891 629
rect 2145 527 2179 561
rect 1271 545 1305 561
rect 2053 545 2087 561
rect 2375 545 2409 561
rect 443 595 477 629
rect 627 595 661 629
rect 719 595 753 629
rect 949 595 983 629
rect 1179 595 1213 629
rect 1271 595 1305 629
rect 1409 595 1443 629
rect 1639 595 1673 629
rect 1823 595 1857 629
rect 1961 595 1995 629
rect 2053 595 2087 629
rect 2145 595 2179 629
rect 2283 595 2317 629
rect 2375 595 2409 629
rect 259 613 293 629
rect 351 613 385 629
rect 535 613 569 629
rect 1041 613 1075 629
rect 1501 613 1535 629
rect 1731 613 1765 629
rect 385 629 535 663
rect 1535 629 1639 663
rect 167 663 201 679
rect 259 663 293 799
rect 351 663 385 679
rect 535 663 569 679
rect 627 663 661 679
rect 719 663 753 679
rect 857 663 891 679
rect 949 663 983 679
rect 1041 663 1075 799
rect 1179 663 1213 679
rect 1271 663 1305 799
rect 1409 663 1443 679
rect 1501 663 1535 679
rect 1639 663 1673 679
rect 1731 663 1765 799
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
rect 305 85 339 119
rect 903 85 937 119
rect 1547 85 1581 119
rect 1777 85 1811 119
rect 489 153 523 187
rect 1225 153 1259 187
rect 1409 153 1443 187
rect 1961 153 1995 187
rect 2283 153 2317 187
rect 627 221 661 255
rect 811 221 845 255
rect 1133 221 1167 255
rect 1593 221 1627 255
rect 1777 221 1811 255
rect 1869 221 1903 255
rect 1317 289 1351 323
rect 1409 289 1443 323
rect 2329 289 2363 323
rect 2145 357 2179 391
rect 811 425 845 459
rect 1179 425 1213 459
rect 1363 425 1397 459
rect 1501 425 1535 459
rect 1961 425 1995 459
rect 535 493 569 527
rect 1087 493 1121 527
rect 2145 493 2179 527
rect 443 561 477 595
rect 627 561 661 595
rect 719 561 753 595
rect 949 561 983 595
rect 1409 561 1443 595
rect 1639 561 1673 595
rect 1823 561 1857 595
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
rect 293 79 351 85
rect 891 79 949 85
rect 1535 79 1593 85
rect 1765 79 1823 85
rect 293 85 305 119
rect 339 85 351 88
rect 891 85 903 88
rect 937 85 949 119
rect 1535 85 1547 119
rect 1581 85 1593 88
rect 1765 85 1777 88
rect 1811 85 1823 88
rect 339 88 903 116
rect 1581 88 1777 116
rect 1811 88 2222 116
rect 339 116 351 119
rect 891 116 903 119
rect 1581 116 1593 119
rect 1765 116 1777 119
rect 1811 116 1823 119
rect 2194 116 2222 292
rect 293 119 351 125
rect 891 119 949 125
rect 1535 119 1593 125
rect 1765 119 1823 125
rect 477 147 535 153
rect 1213 147 1271 153
rect 1397 147 1455 153
rect 1949 147 2007 153
rect 2271 147 2329 153
rect 477 153 489 187
rect 523 153 535 187
rect 1213 153 1225 156
rect 1259 153 1271 187
rect 1397 153 1409 156
rect 1443 153 1455 156
rect 1949 153 1961 187
rect 1995 153 2007 187
rect 2271 153 2283 187
rect 2317 153 2329 156
rect 1044 156 1225 184
rect 1320 156 1409 184
rect 1443 156 1900 184
rect 2317 156 2360 187
rect 1044 184 1072 428
rect 1213 184 1225 187
rect 1320 184 1348 283
rect 1397 184 1409 187
rect 1443 184 1455 187
rect 1872 184 1900 215
rect 477 187 535 193
rect 1213 187 1271 193
rect 1397 187 1455 193
rect 1949 187 2007 193
rect 2271 187 2360 193
rect 492 193 520 224
rect 1964 193 1992 419
rect 2332 193 2360 283
rect 615 215 673 221
rect 799 215 857 221
rect 1121 215 1179 221
rect 1581 215 1639 221
rect 1765 215 1823 221
rect 1857 215 1915 221
rect 615 221 627 255
rect 661 221 673 255
rect 799 221 811 224
rect 845 221 857 255
rect 1121 221 1133 255
rect 1167 221 1179 224
rect 1581 221 1593 255
rect 1627 221 1639 224
rect 1765 221 1777 224
rect 1811 221 1823 255
rect 1857 221 1869 255
rect 1903 221 1915 255
rect 446 224 520 252
rect 768 224 811 255
rect 1167 224 1210 255
rect 1627 224 1777 252
rect 446 252 474 555
rect 1627 252 1639 255
rect 1765 252 1777 255
rect 615 255 673 261
rect 768 255 857 261
rect 1121 255 1210 261
rect 1581 255 1639 261
rect 1765 255 1823 261
rect 1857 255 1915 261
rect 630 261 658 555
rect 768 261 796 360
rect 1182 261 1210 419
rect 1305 283 1363 289
rect 1397 283 1455 289
rect 2317 283 2375 289
rect 1305 289 1317 323
rect 1351 289 1363 323
rect 1397 289 1409 323
rect 1443 289 1455 323
rect 2317 289 2329 323
rect 2363 289 2375 323
rect 2194 292 2268 320
rect 2240 320 2268 564
rect 1305 323 1363 329
rect 1397 323 1455 329
rect 2317 323 2375 329
rect 1412 329 1440 360
rect 2133 351 2191 357
rect 2133 357 2145 391
rect 2179 357 2191 391
rect 722 360 796 388
rect 1274 360 1440 388
rect 722 388 750 555
rect 1274 388 1302 496
rect 2133 391 2191 397
rect 2148 397 2176 487
rect 799 419 857 425
rect 1167 419 1225 425
rect 1351 419 1409 425
rect 1489 419 1547 425
rect 1949 419 2007 425
rect 799 425 811 459
rect 845 425 857 428
rect 1167 425 1179 459
rect 1213 425 1225 459
rect 1351 425 1363 459
rect 1397 425 1409 428
rect 1489 425 1501 459
rect 1535 425 1547 428
rect 1949 425 1961 459
rect 1995 425 2007 459
rect 845 428 888 459
rect 998 428 1072 456
rect 1397 428 1440 459
rect 1535 428 1624 456
rect 998 456 1026 496
rect 1535 456 1547 459
rect 1596 456 1624 496
rect 799 459 888 465
rect 1167 459 1225 465
rect 1351 459 1440 465
rect 1489 459 1547 465
rect 1949 459 2007 465
rect 860 465 888 496
rect 1412 465 1440 555
rect 1504 465 1532 632
rect 523 487 581 493
rect 1075 487 1133 493
rect 2133 487 2191 493
rect 523 493 535 527
rect 569 493 581 527
rect 1075 493 1087 527
rect 1121 493 1133 496
rect 2133 493 2145 496
rect 2179 493 2191 527
rect 860 496 1026 524
rect 1121 496 1302 524
rect 1596 496 2145 524
rect 952 524 980 555
rect 1121 524 1133 527
rect 2133 524 2145 527
rect 523 527 581 533
rect 1075 527 1133 533
rect 2133 527 2191 533
rect 538 533 566 632
rect 431 555 489 561
rect 615 555 673 561
rect 707 555 765 561
rect 937 555 995 561
rect 1397 555 1455 561
rect 1627 555 1685 561
rect 1811 555 1869 561
rect 431 561 443 595
rect 477 561 489 595
rect 615 561 627 595
rect 661 561 673 595
rect 707 561 719 595
rect 753 561 765 595
rect 937 561 949 595
rect 983 561 995 595
rect 1397 561 1409 595
rect 1443 561 1455 595
rect 1627 561 1639 595
rect 1673 561 1685 564
rect 1811 561 1823 564
rect 1857 561 1869 564
rect 1673 564 1823 592
rect 1857 564 2268 592
rect 1673 592 1685 595
rect 1811 592 1823 595
rect 1857 592 1869 595
rect 431 595 489 601
rect 615 595 673 601
rect 707 595 765 601
rect 937 595 995 601
rect 1397 595 1455 601
rect 1627 595 1685 601
rect 1811 595 1869 601
rect 538 632 1532 660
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
flabel locali s 2421 221 2455 255 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 719 561 753 595 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 811 69 845 135 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 722 360 750 388 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 1087 493 1121 527 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1669 221 1735 255 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel metal1 s 1090 496 1118 524 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1133 221 1167 255 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel locali s 1179 545 1213 679 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel metal1 s 1136 224 1164 252 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2484 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
