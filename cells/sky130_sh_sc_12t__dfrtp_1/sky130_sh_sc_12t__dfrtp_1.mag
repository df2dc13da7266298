magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 2430 854
<< pwell >>
rect 0 0 2392 312
<< scnmos >>
rect 307 72 337 156
rect 399 72 429 156
rect 629 72 659 156
rect 721 72 751 156
rect 951 72 981 156
rect 1043 72 1073 156
rect 1273 72 1303 156
rect 1365 72 1395 156
rect 1595 72 1625 200
rect 1687 72 1717 200
rect 1917 72 1947 200
rect 2147 72 2177 156
rect 2239 72 2269 156
<< scpmos >>
rect 1917 508 1947 676
rect 721 548 751 676
rect 1273 548 1303 676
rect 1365 548 1395 676
rect 169 592 199 676
rect 399 592 429 676
rect 491 592 521 676
rect 951 592 981 676
rect 1043 592 1073 676
rect 1595 592 1625 676
rect 1687 592 1717 676
rect 2147 592 2177 676
rect 2239 592 2269 676
<< ndiff >>
rect 251 72 307 85
rect 337 72 399 85
rect 429 72 485 85
rect 573 72 629 85
rect 659 72 721 85
rect 751 72 807 85
rect 895 72 951 85
rect 981 72 1043 85
rect 1073 72 1129 85
rect 1217 72 1273 85
rect 1303 72 1365 85
rect 1395 72 1451 85
rect 1539 72 1595 85
rect 1625 72 1687 200
rect 1717 72 1773 85
rect 1861 72 1917 85
rect 1947 72 2003 85
rect 2091 72 2147 85
rect 2177 72 2239 156
rect 2269 72 2325 85
rect 251 85 259 119
rect 293 85 307 119
rect 337 85 351 119
rect 385 85 399 119
rect 429 85 443 119
rect 477 85 485 119
rect 573 85 581 119
rect 615 85 629 119
rect 659 85 673 119
rect 707 85 721 119
rect 751 85 765 119
rect 799 85 807 119
rect 895 85 903 119
rect 937 85 951 119
rect 981 85 995 119
rect 1029 85 1043 119
rect 1073 85 1087 119
rect 1121 85 1129 119
rect 1217 85 1225 119
rect 1259 85 1273 119
rect 1303 85 1317 119
rect 1351 85 1365 119
rect 1395 85 1409 119
rect 1443 85 1451 119
rect 1539 85 1547 119
rect 1581 85 1595 119
rect 1717 85 1731 119
rect 1765 85 1773 119
rect 1861 85 1869 119
rect 1903 85 1917 119
rect 1947 85 1961 119
rect 1995 85 2003 119
rect 2091 85 2099 119
rect 2133 85 2147 119
rect 2269 85 2283 119
rect 2317 85 2325 119
rect 251 119 307 156
rect 337 119 399 156
rect 429 119 485 156
rect 573 119 629 156
rect 659 119 721 156
rect 751 119 807 156
rect 895 119 951 156
rect 981 119 1043 156
rect 1073 119 1129 156
rect 1217 119 1273 156
rect 1303 119 1365 156
rect 1395 119 1451 156
rect 1539 119 1595 153
rect 1717 119 1773 153
rect 1861 119 1917 153
rect 1947 119 2003 153
rect 2091 119 2147 156
rect 2269 119 2325 156
rect 1539 153 1547 187
rect 1581 153 1595 187
rect 1717 153 1731 187
rect 1765 153 1773 187
rect 1861 153 1869 187
rect 1903 153 1917 187
rect 1947 153 1961 187
rect 1995 153 2003 187
rect 1539 187 1595 200
rect 1717 187 1773 200
rect 1861 187 1917 200
rect 1947 187 2003 200
<< pdiff >>
rect 1861 508 1917 561
rect 1947 508 2003 561
rect 665 548 721 561
rect 751 548 807 561
rect 1217 548 1273 561
rect 1303 548 1365 561
rect 1395 548 1451 561
rect 665 561 673 595
rect 707 561 721 595
rect 751 561 765 595
rect 799 561 807 595
rect 1217 561 1225 595
rect 1259 561 1273 595
rect 1303 561 1317 595
rect 1351 561 1365 595
rect 1395 561 1409 595
rect 1443 561 1451 595
rect 1861 561 1869 595
rect 1903 561 1917 595
rect 1947 561 1961 595
rect 1995 561 2003 595
rect 113 592 169 629
rect 199 592 255 629
rect 343 592 399 629
rect 429 592 491 629
rect 521 592 577 629
rect 895 592 951 629
rect 981 592 1043 629
rect 1073 592 1129 629
rect 1539 592 1595 629
rect 1625 592 1687 629
rect 1717 592 1773 629
rect 2091 592 2147 629
rect 2177 592 2239 629
rect 2269 592 2325 629
rect 665 595 721 629
rect 751 595 807 629
rect 1217 595 1273 629
rect 1303 595 1365 629
rect 1395 595 1451 629
rect 1861 595 1917 629
rect 1947 595 2003 629
rect 113 629 121 663
rect 155 629 169 663
rect 199 629 213 663
rect 247 629 255 663
rect 343 629 351 663
rect 385 629 399 663
rect 429 629 443 663
rect 477 629 491 663
rect 521 629 535 663
rect 569 629 577 663
rect 665 629 673 663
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
rect 1351 629 1365 663
rect 1395 629 1409 663
rect 1443 629 1451 663
rect 1539 629 1547 663
rect 1581 629 1595 663
rect 1625 629 1639 663
rect 1673 629 1687 663
rect 1717 629 1731 663
rect 1765 629 1773 663
rect 1861 629 1869 663
rect 1903 629 1917 663
rect 1947 629 1961 663
rect 1995 629 2003 663
rect 2091 629 2099 663
rect 2133 629 2147 663
rect 2177 629 2191 663
rect 2225 629 2239 663
rect 2269 629 2283 663
rect 2317 629 2325 663
rect 113 663 169 676
rect 199 663 255 676
rect 343 663 399 676
rect 429 663 491 676
rect 521 663 577 676
rect 665 663 721 676
rect 751 663 807 676
rect 895 663 951 676
rect 981 663 1043 676
rect 1073 663 1129 676
rect 1217 663 1273 676
rect 1303 663 1365 676
rect 1395 663 1451 676
rect 1539 663 1595 676
rect 1625 663 1687 676
rect 1717 663 1773 676
rect 1861 663 1917 676
rect 1947 663 2003 676
rect 2091 663 2147 676
rect 2177 663 2239 676
rect 2269 663 2325 676
<< poly >>
rect 307 46 337 72
rect 399 46 429 72
rect 629 46 659 72
rect 721 46 751 72
rect 951 46 981 72
rect 1043 46 1073 72
rect 1273 46 1303 72
rect 1365 46 1395 72
rect 1595 46 1625 72
rect 1687 46 1717 72
rect 1917 46 1947 72
rect 2147 46 2177 72
rect 2239 46 2269 72
rect 307 156 337 341
rect 399 156 429 205
rect 629 156 659 205
rect 721 156 751 341
rect 951 156 981 477
rect 1043 156 1073 341
rect 1273 156 1303 205
rect 1365 156 1395 341
rect 2147 156 2177 409
rect 2239 156 2269 205
rect 1595 200 1625 273
rect 1687 200 1717 409
rect 1917 200 1947 341
rect 157 205 211 221
rect 387 205 441 221
rect 617 205 671 221
rect 1261 205 1315 221
rect 2227 205 2281 221
rect 157 221 167 255
rect 201 221 211 255
rect 387 221 397 255
rect 431 221 441 255
rect 617 221 627 255
rect 661 221 671 255
rect 1261 221 1271 255
rect 1305 221 1315 255
rect 2227 221 2237 255
rect 2271 221 2281 255
rect 157 255 211 271
rect 387 255 441 271
rect 617 255 671 271
rect 1261 255 1315 271
rect 2227 255 2281 271
rect 169 271 199 592
rect 1273 271 1303 548
rect 2239 271 2269 592
rect 1583 273 1637 289
rect 1583 289 1593 323
rect 1627 289 1637 323
rect 1583 323 1637 339
rect 1595 339 1625 592
rect 295 341 349 357
rect 479 341 533 357
rect 709 341 763 357
rect 1031 341 1085 357
rect 1353 341 1407 357
rect 1905 341 1959 357
rect 295 357 305 391
rect 339 357 349 391
rect 479 357 489 391
rect 523 357 533 391
rect 709 357 719 391
rect 753 357 763 391
rect 1031 357 1041 391
rect 1075 357 1085 391
rect 1353 357 1363 391
rect 1397 357 1407 391
rect 1905 357 1915 391
rect 1949 357 1959 391
rect 295 391 349 407
rect 479 391 533 407
rect 709 391 763 407
rect 1031 391 1085 407
rect 1353 391 1407 407
rect 1905 391 1959 407
rect 491 407 521 592
rect 721 407 751 548
rect 1043 407 1073 592
rect 1365 407 1395 548
rect 1917 407 1947 508
rect 1675 409 1729 425
rect 2135 409 2189 425
rect 1675 425 1685 459
rect 1719 425 1729 459
rect 2135 425 2145 459
rect 2179 425 2189 459
rect 1675 459 1729 475
rect 2135 459 2189 475
rect 1687 475 1717 592
rect 2147 475 2177 592
rect 387 477 441 493
rect 939 477 993 493
rect 387 493 397 527
rect 431 493 441 527
rect 939 493 949 527
rect 983 493 993 527
rect 387 527 441 543
rect 939 527 993 543
rect 399 543 429 592
rect 951 543 981 592
rect 169 676 199 702
rect 399 676 429 702
rect 491 676 521 702
rect 721 676 751 702
rect 951 676 981 702
rect 1043 676 1073 702
rect 1273 676 1303 702
rect 1365 676 1395 702
rect 1595 676 1625 702
rect 1687 676 1717 702
rect 1917 676 1947 702
rect 2147 676 2177 702
rect 2239 676 2269 702
<< ndiffc >>
rect 259 85 293 119
rect 351 85 385 119
rect 443 85 477 119
rect 581 85 615 119
rect 673 85 707 119
rect 765 85 799 119
rect 903 85 937 119
rect 995 85 1029 119
rect 1087 85 1121 119
rect 1225 85 1259 119
rect 1317 85 1351 119
rect 1409 85 1443 119
rect 1547 85 1581 119
rect 1731 85 1765 119
rect 1869 85 1903 119
rect 1961 85 1995 119
rect 2099 85 2133 119
rect 2283 85 2317 119
rect 1547 153 1581 187
rect 1731 153 1765 187
rect 1869 153 1903 187
rect 1961 153 1995 187
<< pdiffc >>
rect 673 561 707 595
rect 765 561 799 595
rect 1225 561 1259 595
rect 1317 561 1351 595
rect 1409 561 1443 595
rect 1869 561 1903 595
rect 1961 561 1995 595
rect 121 629 155 663
rect 213 629 247 663
rect 351 629 385 663
rect 443 629 477 663
rect 535 629 569 663
rect 673 629 707 663
rect 765 629 799 663
rect 903 629 937 663
rect 995 629 1029 663
rect 1087 629 1121 663
rect 1225 629 1259 663
rect 1317 629 1351 663
rect 1409 629 1443 663
rect 1547 629 1581 663
rect 1639 629 1673 663
rect 1731 629 1765 663
rect 1869 629 1903 663
rect 1961 629 1995 663
rect 2099 629 2133 663
rect 2191 629 2225 663
rect 2283 629 2317 663
<< polycont >>
rect 167 221 201 255
rect 397 221 431 255
rect 627 221 661 255
rect 1271 221 1305 255
rect 2237 221 2271 255
rect 1593 289 1627 323
rect 305 357 339 391
rect 489 357 523 391
rect 719 357 753 391
rect 1041 357 1075 391
rect 1363 357 1397 391
rect 1915 357 1949 391
rect 1685 425 1719 459
rect 2145 425 2179 459
rect 397 493 431 527
rect 949 493 983 527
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
rect 2363 -17 2392 17
rect 673 17 707 85
rect 1317 17 1351 85
rect 1731 17 1765 85
rect 1961 17 1995 85
rect 2099 17 2133 85
rect 259 69 293 85
rect 351 69 385 85
rect 443 69 477 85
rect 581 69 615 85
rect 765 69 799 85
rect 903 69 937 85
rect 995 69 1029 85
rect 1087 69 1121 85
rect 1225 69 1259 85
rect 1409 69 1443 85
rect 1547 69 1581 85
rect 1869 69 1903 85
rect 2283 69 2317 85
rect 29 85 213 119
rect 247 85 259 119
rect 569 85 581 119
rect 1121 85 1133 119
rect 2225 85 2283 119
rect 29 119 63 357
rect 259 119 293 135
rect 351 119 385 153
rect 443 119 477 153
rect 581 119 615 135
rect 673 119 707 135
rect 765 119 799 153
rect 903 119 937 221
rect 995 119 1029 221
rect 1087 119 1121 135
rect 1225 119 1259 153
rect 1317 119 1351 135
rect 1409 119 1443 153
rect 1547 119 1581 153
rect 1731 119 1765 153
rect 1869 119 1903 153
rect 1961 119 1995 153
rect 2099 119 2133 135
rect 2283 119 2317 135
rect 1581 153 1673 187
rect 1547 187 1581 203
rect 1639 187 1673 221
rect 1731 187 1765 203
rect 1869 187 1903 221
rect 1961 187 1995 203
rect 151 221 167 255
rect 201 221 339 255
rect 381 221 397 255
rect 431 221 569 255
rect 611 221 627 255
rect 661 221 673 255
rect 707 221 903 255
rect 1255 221 1271 255
rect 1305 221 1351 255
rect 2145 221 2237 255
rect 2271 221 2287 255
rect 305 255 339 289
rect 535 255 569 289
rect 1317 255 1351 323
rect 2145 255 2179 357
rect 201 289 247 323
rect 305 289 443 323
rect 535 289 581 323
rect 615 289 753 323
rect 857 289 1133 323
rect 1443 289 1593 323
rect 1627 289 1643 323
rect 1811 289 2041 323
rect 213 323 247 425
rect 535 323 569 357
rect 719 323 753 357
rect 857 323 891 357
rect 1225 323 1259 357
rect 2007 323 2041 357
rect 29 357 155 391
rect 289 357 305 391
rect 339 357 355 391
rect 473 357 489 391
rect 523 357 569 391
rect 703 357 719 391
rect 753 357 769 391
rect 1025 357 1041 391
rect 1075 357 1259 391
rect 1317 357 1363 391
rect 1397 357 1915 391
rect 1949 357 1965 391
rect 2007 357 2179 391
rect 121 391 155 493
rect 305 391 339 493
rect 949 391 983 425
rect 1179 391 1213 425
rect 1317 391 1351 425
rect 581 425 765 459
rect 799 425 891 459
rect 949 425 1075 459
rect 1167 425 1225 459
rect 1669 425 1685 459
rect 1719 425 1765 459
rect 1869 425 1915 459
rect 2041 425 2087 459
rect 2129 425 2145 459
rect 2179 425 2317 459
rect 581 459 615 493
rect 765 459 799 561
rect 857 459 891 493
rect 1041 459 1075 493
rect 1225 459 1259 561
rect 1731 459 1765 493
rect 1869 459 1903 561
rect 2053 459 2087 493
rect 2283 459 2317 493
rect 121 493 247 527
rect 305 493 397 527
rect 431 493 615 527
rect 857 493 949 527
rect 983 493 999 527
rect 1041 493 1121 527
rect 1627 493 1673 527
rect 1731 493 1777 527
rect 2053 493 2191 527
rect 213 527 247 561
rect 1087 527 1121 561
rect 1409 527 1443 561
rect 1639 527 1673 629
rect 2191 527 2225 629
rect 673 545 707 561
rect 1317 545 1351 561
rect 1961 545 1995 561
rect 213 595 247 629
rect 351 595 385 629
rect 443 595 477 629
rect 535 595 569 629
rect 673 595 707 629
rect 765 595 799 629
rect 903 595 937 629
rect 995 595 1029 629
rect 1087 595 1121 629
rect 1225 595 1259 629
rect 1317 595 1351 629
rect 1409 595 1443 629
rect 1869 595 1903 629
rect 1961 595 1995 629
rect 121 613 155 629
rect 1547 613 1581 629
rect 1731 613 1765 629
rect 2099 613 2133 629
rect 2283 613 2317 629
rect 121 663 155 799
rect 213 663 247 679
rect 351 663 385 679
rect 443 663 477 679
rect 535 663 569 679
rect 673 663 707 799
rect 765 663 799 679
rect 903 663 937 679
rect 995 663 1029 679
rect 1087 663 1121 679
rect 1225 663 1259 679
rect 1317 663 1351 799
rect 1409 663 1443 679
rect 1547 663 1581 799
rect 1639 663 1673 679
rect 1731 663 1765 799
rect 1869 663 1903 679
rect 1961 663 1995 799
rect 2099 663 2133 799
rect 2191 663 2225 679
rect 2283 663 2317 799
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
rect 2363 799 2392 833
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
rect 213 85 247 119
rect 535 85 569 119
rect 1133 85 1167 119
rect 2191 85 2225 119
rect 351 153 385 187
rect 443 153 477 187
rect 765 153 799 187
rect 1225 153 1259 187
rect 1409 153 1443 187
rect 673 221 707 255
rect 903 221 937 255
rect 995 221 1029 255
rect 1639 221 1673 255
rect 1869 221 1903 255
rect 167 289 201 323
rect 443 289 477 323
rect 581 289 615 323
rect 1133 289 1167 323
rect 1225 289 1259 323
rect 1409 289 1443 323
rect 1777 289 1811 323
rect 857 357 891 391
rect 949 357 983 391
rect 213 425 247 459
rect 765 425 799 459
rect 1133 425 1167 459
rect 1225 425 1259 459
rect 1317 425 1351 459
rect 1915 425 1949 459
rect 2007 425 2041 459
rect 1409 493 1443 527
rect 1593 493 1627 527
rect 1777 493 1811 527
rect 2191 493 2225 527
rect 2283 493 2317 527
rect 213 561 247 595
rect 351 561 385 595
rect 443 561 477 595
rect 535 561 569 595
rect 903 561 937 595
rect 995 561 1029 595
rect 1087 561 1121 595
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
<< metal1 >>
rect 0 -48 2392 -17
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
rect 2363 -17 2392 17
rect 0 17 2392 48
rect 201 79 259 85
rect 523 79 581 85
rect 1121 79 1179 85
rect 2179 79 2237 85
rect 201 85 213 119
rect 247 85 259 88
rect 523 85 535 88
rect 569 85 581 119
rect 1121 85 1133 119
rect 1167 85 1179 88
rect 2179 85 2191 88
rect 2225 85 2237 119
rect 247 88 535 116
rect 630 88 1072 116
rect 1167 88 2191 116
rect 247 116 259 119
rect 523 116 535 119
rect 630 116 658 156
rect 1044 116 1072 156
rect 1167 116 1179 119
rect 2179 116 2191 119
rect 201 119 259 125
rect 523 119 581 125
rect 1121 119 1179 125
rect 2179 119 2237 125
rect 2194 125 2222 487
rect 339 147 397 153
rect 431 147 489 153
rect 753 147 811 153
rect 1213 147 1271 153
rect 1397 147 1455 153
rect 339 153 351 156
rect 385 153 397 187
rect 431 153 443 187
rect 477 153 489 187
rect 753 153 765 187
rect 799 153 811 187
rect 1213 153 1225 156
rect 1259 153 1271 187
rect 1397 153 1409 187
rect 1443 153 1455 187
rect 170 156 351 184
rect 584 156 658 184
rect 1044 156 1225 184
rect 1550 156 1808 184
rect 170 184 198 283
rect 339 184 351 187
rect 584 184 612 283
rect 1213 184 1225 187
rect 1550 184 1578 224
rect 1780 184 1808 283
rect 339 187 397 193
rect 431 187 489 193
rect 753 187 811 193
rect 1213 187 1271 193
rect 1397 187 1455 193
rect 446 193 474 224
rect 768 193 796 419
rect 1228 193 1256 283
rect 1412 193 1440 224
rect 661 215 719 221
rect 891 215 949 221
rect 983 215 1041 221
rect 1627 215 1685 221
rect 1857 215 1915 221
rect 661 221 673 255
rect 707 221 719 255
rect 891 221 903 255
rect 937 221 949 255
rect 983 221 995 255
rect 1029 221 1041 224
rect 1627 221 1639 255
rect 1673 221 1685 255
rect 1857 221 1869 255
rect 1903 221 1915 224
rect 354 224 474 252
rect 1029 224 1072 255
rect 1412 224 1578 252
rect 1903 224 2130 252
rect 354 252 382 360
rect 1504 252 1532 428
rect 1903 252 1915 255
rect 2102 252 2130 496
rect 661 255 719 261
rect 891 255 949 261
rect 983 255 1072 261
rect 1627 255 1685 261
rect 1857 255 1915 261
rect 676 261 704 360
rect 906 261 934 292
rect 1044 261 1072 428
rect 1642 261 1670 360
rect 155 283 213 289
rect 431 283 489 289
rect 569 283 627 289
rect 1121 283 1179 289
rect 1213 283 1271 289
rect 1397 283 1455 289
rect 1765 283 1823 289
rect 155 289 167 323
rect 201 289 213 323
rect 431 289 443 323
rect 477 289 489 323
rect 569 289 581 323
rect 615 289 627 323
rect 1121 289 1133 323
rect 1167 289 1179 323
rect 1213 289 1225 323
rect 1259 289 1271 323
rect 1397 289 1409 323
rect 1443 289 1455 323
rect 1765 289 1777 323
rect 1811 289 1823 323
rect 906 292 980 320
rect 952 320 980 351
rect 155 323 213 329
rect 431 323 489 329
rect 569 323 627 329
rect 1121 323 1179 329
rect 1213 323 1271 329
rect 1397 323 1455 329
rect 1765 323 1823 329
rect 446 329 474 360
rect 1136 329 1164 360
rect 1412 329 1440 360
rect 845 351 903 357
rect 937 351 995 357
rect 845 357 857 391
rect 891 357 903 391
rect 937 357 949 391
rect 983 357 995 391
rect 124 360 382 388
rect 446 360 704 388
rect 1136 360 1440 388
rect 1596 360 1670 388
rect 1734 360 2038 388
rect 124 388 152 496
rect 1596 388 1624 487
rect 1734 388 1762 428
rect 2010 388 2038 419
rect 845 391 903 397
rect 937 391 995 397
rect 860 397 888 496
rect 201 419 259 425
rect 753 419 811 425
rect 1121 419 1179 425
rect 1213 419 1271 425
rect 1305 419 1363 425
rect 1903 419 1961 425
rect 1995 419 2053 425
rect 201 425 213 459
rect 247 425 259 428
rect 753 425 765 459
rect 799 425 811 459
rect 1121 425 1133 459
rect 1167 425 1179 428
rect 1213 425 1225 428
rect 1259 425 1271 459
rect 1305 425 1317 459
rect 1351 425 1363 459
rect 1903 425 1915 459
rect 1949 425 1961 459
rect 1995 425 2007 459
rect 2041 425 2053 459
rect 247 428 428 456
rect 998 428 1072 456
rect 1167 428 1225 456
rect 1412 428 1532 456
rect 1688 428 1762 456
rect 247 456 259 459
rect 400 456 428 496
rect 998 456 1026 496
rect 1167 456 1179 459
rect 1213 456 1225 459
rect 1412 456 1440 487
rect 1688 456 1716 632
rect 201 459 259 465
rect 753 459 811 465
rect 1121 459 1179 465
rect 1213 459 1271 465
rect 1305 459 1363 465
rect 1903 459 1961 465
rect 1995 459 2053 465
rect 1320 465 1348 496
rect 1918 465 1946 496
rect 1397 487 1455 493
rect 1581 487 1639 493
rect 1765 487 1823 493
rect 2179 487 2237 493
rect 2271 487 2329 493
rect 1397 493 1409 527
rect 1443 493 1455 527
rect 1581 493 1593 527
rect 1627 493 1639 527
rect 1765 493 1777 527
rect 1811 493 1823 496
rect 2179 493 2191 527
rect 2225 493 2237 527
rect 2271 493 2283 527
rect 2317 493 2329 527
rect 124 496 336 524
rect 400 496 888 524
rect 998 496 1348 524
rect 1811 496 1854 527
rect 1918 496 2130 524
rect 308 524 336 555
rect 446 524 474 555
rect 998 524 1026 555
rect 1397 527 1455 533
rect 1581 527 1639 533
rect 1765 527 1854 533
rect 2179 527 2237 533
rect 2271 527 2329 533
rect 1596 533 1624 564
rect 1826 533 1854 564
rect 2286 533 2314 632
rect 201 555 259 561
rect 308 555 397 561
rect 431 555 489 561
rect 523 555 581 561
rect 891 555 949 561
rect 983 555 1041 561
rect 1075 555 1133 561
rect 201 561 213 595
rect 247 561 259 595
rect 308 561 351 592
rect 385 561 397 595
rect 431 561 443 595
rect 477 561 489 595
rect 523 561 535 595
rect 569 561 581 595
rect 891 561 903 595
rect 937 561 949 595
rect 983 561 995 595
rect 1029 561 1041 595
rect 1075 561 1087 595
rect 1121 561 1133 564
rect 1121 564 1624 592
rect 1826 564 2130 592
rect 339 592 351 595
rect 1121 592 1133 595
rect 2102 592 2130 632
rect 201 595 259 601
rect 339 595 397 601
rect 431 595 489 601
rect 523 595 581 601
rect 891 595 949 601
rect 983 595 1041 601
rect 1075 595 1133 601
rect 216 601 244 632
rect 538 601 566 632
rect 906 601 934 632
rect 216 632 566 660
rect 906 632 1716 660
rect 2102 632 2314 660
rect 0 695 2392 733
rect 0 768 2392 799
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
rect 2363 799 2392 833
rect 0 833 2392 864
<< labels >>
flabel metal1 s 0 -48 2392 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 2392 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 2392 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 2392 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 2430 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 1317 221 1351 255 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 351 561 385 595 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 443 69 477 135 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 124 360 152 388 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 1777 493 1811 527 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 2129 425 2195 459 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel metal1 s 1780 496 1808 524 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1869 221 1903 255 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel locali s 1869 545 1903 679 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
flabel metal1 s 1872 224 1900 252 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2392 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
