magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 3166 854
<< pwell >>
rect 0 0 3128 312
<< scnmos >>
rect 169 72 199 200
rect 399 72 429 200
rect 491 72 521 200
rect 721 72 751 156
rect 813 72 843 156
rect 1043 72 1073 200
rect 1273 72 1303 200
rect 1365 72 1395 200
rect 1595 72 1625 156
rect 1687 72 1717 156
rect 1963 72 1993 156
rect 2055 72 2085 156
rect 2285 72 2315 156
rect 2377 72 2407 156
rect 2607 72 2637 156
rect 2929 72 2959 156
<< scpmos >>
rect 169 508 199 676
rect 261 508 291 676
rect 2699 548 2729 676
rect 2929 548 2959 676
rect 583 592 613 676
rect 813 592 843 676
rect 905 592 935 676
rect 1135 592 1165 676
rect 1365 592 1395 676
rect 1457 592 1487 676
rect 1687 592 1717 676
rect 1779 592 1809 676
rect 2055 592 2085 676
rect 2147 592 2177 676
rect 2377 592 2407 676
rect 2469 592 2499 676
<< ndiff >>
rect 113 72 169 85
rect 199 72 255 85
rect 343 72 399 85
rect 429 72 491 85
rect 521 72 577 85
rect 665 72 721 85
rect 751 72 813 156
rect 843 72 899 85
rect 987 72 1043 85
rect 1073 72 1129 85
rect 1217 72 1273 85
rect 1303 72 1365 200
rect 1395 72 1451 85
rect 1539 72 1595 85
rect 1625 72 1687 156
rect 1717 72 1773 85
rect 1907 72 1963 85
rect 1993 72 2055 85
rect 2085 72 2141 85
rect 2229 72 2285 85
rect 2315 72 2377 85
rect 2407 72 2463 85
rect 2551 72 2607 85
rect 2637 72 2693 85
rect 2873 72 2929 85
rect 2959 72 3015 85
rect 113 85 121 119
rect 155 85 169 119
rect 199 85 213 119
rect 247 85 255 119
rect 343 85 351 119
rect 385 85 399 119
rect 429 85 443 119
rect 477 85 491 119
rect 521 85 535 119
rect 569 85 577 119
rect 665 85 673 119
rect 707 85 721 119
rect 843 85 857 119
rect 891 85 899 119
rect 987 85 995 119
rect 1029 85 1043 119
rect 1073 85 1087 119
rect 1121 85 1129 119
rect 1217 85 1225 119
rect 1259 85 1273 119
rect 1395 85 1409 119
rect 1443 85 1451 119
rect 1539 85 1547 119
rect 1581 85 1595 119
rect 1717 85 1731 119
rect 1765 85 1773 119
rect 1907 85 1915 119
rect 1949 85 1963 119
rect 1993 85 2007 119
rect 2041 85 2055 119
rect 2085 85 2099 119
rect 2133 85 2141 119
rect 2229 85 2237 119
rect 2271 85 2285 119
rect 2315 85 2329 119
rect 2363 85 2377 119
rect 2407 85 2421 119
rect 2455 85 2463 119
rect 2551 85 2559 119
rect 2593 85 2607 119
rect 2637 85 2651 119
rect 2685 85 2693 119
rect 2873 85 2881 119
rect 2915 85 2929 119
rect 2959 85 2973 119
rect 3007 85 3015 119
rect 113 119 169 153
rect 199 119 255 153
rect 343 119 399 153
rect 429 119 491 153
rect 521 119 577 153
rect 665 119 721 156
rect 843 119 899 156
rect 987 119 1043 153
rect 1073 119 1129 153
rect 1217 119 1273 153
rect 1395 119 1451 153
rect 1539 119 1595 156
rect 1717 119 1773 156
rect 1907 119 1963 156
rect 1993 119 2055 156
rect 2085 119 2141 156
rect 2229 119 2285 156
rect 2315 119 2377 156
rect 2407 119 2463 156
rect 2551 119 2607 156
rect 2637 119 2693 156
rect 2873 119 2929 156
rect 2959 119 3015 156
rect 113 153 121 187
rect 155 153 169 187
rect 199 153 213 187
rect 247 153 255 187
rect 343 153 351 187
rect 385 153 399 187
rect 429 153 443 187
rect 477 153 491 187
rect 521 153 535 187
rect 569 153 577 187
rect 987 153 995 187
rect 1029 153 1043 187
rect 1073 153 1087 187
rect 1121 153 1129 187
rect 1217 153 1225 187
rect 1259 153 1273 187
rect 1395 153 1409 187
rect 1443 153 1451 187
rect 113 187 169 200
rect 199 187 255 200
rect 343 187 399 200
rect 429 187 491 200
rect 521 187 577 200
rect 987 187 1043 200
rect 1073 187 1129 200
rect 1217 187 1273 200
rect 1395 187 1451 200
<< pdiff >>
rect 113 508 169 561
rect 199 508 261 561
rect 291 508 347 561
rect 2643 548 2699 561
rect 2729 548 2785 561
rect 2873 548 2929 561
rect 2959 548 3015 561
rect 113 561 121 595
rect 155 561 169 595
rect 199 561 213 595
rect 247 561 261 595
rect 291 561 305 595
rect 339 561 347 595
rect 2643 561 2651 595
rect 2685 561 2699 595
rect 2729 561 2743 595
rect 2777 561 2785 595
rect 2873 561 2881 595
rect 2915 561 2929 595
rect 2959 561 2973 595
rect 3007 561 3015 595
rect 527 592 583 629
rect 613 592 669 629
rect 757 592 813 629
rect 843 592 905 629
rect 935 592 991 629
rect 1079 592 1135 629
rect 1165 592 1221 629
rect 1309 592 1365 629
rect 1395 592 1457 629
rect 1487 592 1543 629
rect 1631 592 1687 629
rect 1717 592 1779 629
rect 1809 592 1865 629
rect 1999 592 2055 629
rect 2085 592 2147 629
rect 2177 592 2233 629
rect 2321 592 2377 629
rect 2407 592 2469 629
rect 2499 592 2555 629
rect 113 595 169 629
rect 199 595 261 629
rect 291 595 347 629
rect 2643 595 2699 629
rect 2729 595 2785 629
rect 2873 595 2929 629
rect 2959 595 3015 629
rect 113 629 121 663
rect 155 629 169 663
rect 199 629 213 663
rect 247 629 261 663
rect 291 629 305 663
rect 339 629 347 663
rect 527 629 535 663
rect 569 629 583 663
rect 613 629 627 663
rect 661 629 669 663
rect 757 629 765 663
rect 799 629 813 663
rect 843 629 857 663
rect 891 629 905 663
rect 935 629 949 663
rect 983 629 991 663
rect 1079 629 1087 663
rect 1121 629 1135 663
rect 1165 629 1179 663
rect 1213 629 1221 663
rect 1309 629 1317 663
rect 1351 629 1365 663
rect 1395 629 1409 663
rect 1443 629 1457 663
rect 1487 629 1501 663
rect 1535 629 1543 663
rect 1631 629 1639 663
rect 1673 629 1687 663
rect 1717 629 1731 663
rect 1765 629 1779 663
rect 1809 629 1823 663
rect 1857 629 1865 663
rect 1999 629 2007 663
rect 2041 629 2055 663
rect 2085 629 2099 663
rect 2133 629 2147 663
rect 2177 629 2191 663
rect 2225 629 2233 663
rect 2321 629 2329 663
rect 2363 629 2377 663
rect 2407 629 2421 663
rect 2455 629 2469 663
rect 2499 629 2513 663
rect 2547 629 2555 663
rect 2643 629 2651 663
rect 2685 629 2699 663
rect 2729 629 2743 663
rect 2777 629 2785 663
rect 2873 629 2881 663
rect 2915 629 2929 663
rect 2959 629 2973 663
rect 3007 629 3015 663
rect 113 663 169 676
rect 199 663 261 676
rect 291 663 347 676
rect 527 663 583 676
rect 613 663 669 676
rect 757 663 813 676
rect 843 663 905 676
rect 935 663 991 676
rect 1079 663 1135 676
rect 1165 663 1221 676
rect 1309 663 1365 676
rect 1395 663 1457 676
rect 1487 663 1543 676
rect 1631 663 1687 676
rect 1717 663 1779 676
rect 1809 663 1865 676
rect 1999 663 2055 676
rect 2085 663 2147 676
rect 2177 663 2233 676
rect 2321 663 2377 676
rect 2407 663 2469 676
rect 2499 663 2555 676
rect 2643 663 2699 676
rect 2729 663 2785 676
rect 2873 663 2929 676
rect 2959 663 3015 676
<< poly >>
rect 169 46 199 72
rect 399 46 429 72
rect 491 46 521 72
rect 721 46 751 72
rect 813 46 843 72
rect 1043 46 1073 72
rect 1273 46 1303 72
rect 1365 46 1395 72
rect 1595 46 1625 72
rect 1687 46 1717 72
rect 1963 46 1993 72
rect 2055 46 2085 72
rect 2285 46 2315 72
rect 2377 46 2407 72
rect 2607 46 2637 72
rect 2929 46 2959 72
rect 721 156 751 341
rect 813 156 843 205
rect 1595 156 1625 341
rect 1687 156 1717 205
rect 1963 156 1993 409
rect 2055 156 2085 205
rect 2285 156 2315 205
rect 2377 156 2407 409
rect 2607 156 2637 409
rect 2929 156 2959 205
rect 169 200 199 409
rect 399 200 429 273
rect 491 200 521 477
rect 1043 200 1073 477
rect 1273 200 1303 477
rect 1365 200 1395 341
rect 801 205 855 221
rect 1675 205 1729 221
rect 2043 205 2097 221
rect 2273 205 2327 221
rect 2457 205 2511 221
rect 2917 205 2971 221
rect 801 221 811 255
rect 845 221 855 255
rect 1675 221 1685 255
rect 1719 221 1729 255
rect 2043 221 2053 255
rect 2087 221 2097 255
rect 2273 221 2283 255
rect 2317 221 2327 255
rect 2457 221 2467 255
rect 2501 221 2511 255
rect 2917 221 2927 255
rect 2961 221 2971 255
rect 801 255 855 271
rect 1675 255 1729 271
rect 2043 255 2097 271
rect 2273 255 2327 271
rect 2457 255 2511 271
rect 2917 255 2971 271
rect 2055 271 2085 592
rect 2469 271 2499 592
rect 2929 271 2959 548
rect 249 273 303 289
rect 387 273 441 289
rect 1123 273 1177 289
rect 2687 273 2741 289
rect 249 289 259 323
rect 293 289 303 323
rect 387 289 397 323
rect 431 289 441 323
rect 1123 289 1133 323
rect 1167 289 1177 323
rect 2687 289 2697 323
rect 2731 289 2741 323
rect 249 323 303 339
rect 387 323 441 339
rect 1123 323 1177 339
rect 2687 323 2741 339
rect 261 339 291 508
rect 1135 339 1165 592
rect 2699 339 2729 548
rect 571 341 625 357
rect 709 341 763 357
rect 893 341 947 357
rect 1353 341 1407 357
rect 1583 341 1637 357
rect 1767 341 1821 357
rect 571 357 581 391
rect 615 357 625 391
rect 709 357 719 391
rect 753 357 763 391
rect 893 357 903 391
rect 937 357 947 391
rect 1353 357 1363 391
rect 1397 357 1407 391
rect 1583 357 1593 391
rect 1627 357 1637 391
rect 1767 357 1777 391
rect 1811 357 1821 391
rect 571 391 625 407
rect 709 391 763 407
rect 893 391 947 407
rect 1353 391 1407 407
rect 1583 391 1637 407
rect 1767 391 1821 407
rect 583 407 613 592
rect 905 407 935 592
rect 1365 407 1395 592
rect 1779 407 1809 592
rect 157 409 211 425
rect 1951 409 2005 425
rect 2135 409 2189 425
rect 2365 409 2419 425
rect 2595 409 2649 425
rect 157 425 167 459
rect 201 425 211 459
rect 1951 425 1961 459
rect 1995 425 2005 459
rect 2135 425 2145 459
rect 2179 425 2189 459
rect 2365 425 2375 459
rect 2409 425 2419 459
rect 2595 425 2605 459
rect 2639 425 2649 459
rect 157 459 211 475
rect 1951 459 2005 475
rect 2135 459 2189 475
rect 2365 459 2419 475
rect 2595 459 2649 475
rect 169 475 199 508
rect 2147 475 2177 592
rect 2377 475 2407 592
rect 479 477 533 493
rect 801 477 855 493
rect 1031 477 1085 493
rect 1261 477 1315 493
rect 1445 477 1499 493
rect 1675 477 1729 493
rect 479 493 489 527
rect 523 493 533 527
rect 801 493 811 527
rect 845 493 855 527
rect 1031 493 1041 527
rect 1075 493 1085 527
rect 1261 493 1271 527
rect 1305 493 1315 527
rect 1445 493 1455 527
rect 1489 493 1499 527
rect 1675 493 1685 527
rect 1719 493 1729 527
rect 479 527 533 543
rect 801 527 855 543
rect 1031 527 1085 543
rect 1261 527 1315 543
rect 1445 527 1499 543
rect 1675 527 1729 543
rect 813 543 843 592
rect 1457 543 1487 592
rect 1687 543 1717 592
rect 169 676 199 702
rect 261 676 291 702
rect 583 676 613 702
rect 813 676 843 702
rect 905 676 935 702
rect 1135 676 1165 702
rect 1365 676 1395 702
rect 1457 676 1487 702
rect 1687 676 1717 702
rect 1779 676 1809 702
rect 2055 676 2085 702
rect 2147 676 2177 702
rect 2377 676 2407 702
rect 2469 676 2499 702
rect 2699 676 2729 702
rect 2929 676 2959 702
<< ndiffc >>
rect 121 85 155 119
rect 213 85 247 119
rect 351 85 385 119
rect 443 85 477 119
rect 535 85 569 119
rect 673 85 707 119
rect 857 85 891 119
rect 995 85 1029 119
rect 1087 85 1121 119
rect 1225 85 1259 119
rect 1409 85 1443 119
rect 1547 85 1581 119
rect 1731 85 1765 119
rect 1915 85 1949 119
rect 2007 85 2041 119
rect 2099 85 2133 119
rect 2237 85 2271 119
rect 2329 85 2363 119
rect 2421 85 2455 119
rect 2559 85 2593 119
rect 2651 85 2685 119
rect 2881 85 2915 119
rect 2973 85 3007 119
rect 121 153 155 187
rect 213 153 247 187
rect 351 153 385 187
rect 443 153 477 187
rect 535 153 569 187
rect 995 153 1029 187
rect 1087 153 1121 187
rect 1225 153 1259 187
rect 1409 153 1443 187
<< pdiffc >>
rect 121 561 155 595
rect 213 561 247 595
rect 305 561 339 595
rect 2651 561 2685 595
rect 2743 561 2777 595
rect 2881 561 2915 595
rect 2973 561 3007 595
rect 121 629 155 663
rect 213 629 247 663
rect 305 629 339 663
rect 535 629 569 663
rect 627 629 661 663
rect 765 629 799 663
rect 857 629 891 663
rect 949 629 983 663
rect 1087 629 1121 663
rect 1179 629 1213 663
rect 1317 629 1351 663
rect 1409 629 1443 663
rect 1501 629 1535 663
rect 1639 629 1673 663
rect 1731 629 1765 663
rect 1823 629 1857 663
rect 2007 629 2041 663
rect 2099 629 2133 663
rect 2191 629 2225 663
rect 2329 629 2363 663
rect 2421 629 2455 663
rect 2513 629 2547 663
rect 2651 629 2685 663
rect 2743 629 2777 663
rect 2881 629 2915 663
rect 2973 629 3007 663
<< polycont >>
rect 811 221 845 255
rect 1685 221 1719 255
rect 2053 221 2087 255
rect 2283 221 2317 255
rect 2467 221 2501 255
rect 2927 221 2961 255
rect 259 289 293 323
rect 397 289 431 323
rect 1133 289 1167 323
rect 2697 289 2731 323
rect 581 357 615 391
rect 719 357 753 391
rect 903 357 937 391
rect 1363 357 1397 391
rect 1593 357 1627 391
rect 1777 357 1811 391
rect 167 425 201 459
rect 1961 425 1995 459
rect 2145 425 2179 459
rect 2375 425 2409 459
rect 2605 425 2639 459
rect 489 493 523 527
rect 811 493 845 527
rect 1041 493 1075 527
rect 1271 493 1305 527
rect 1455 493 1489 527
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
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3128 17
rect 213 17 247 85
rect 443 17 477 85
rect 673 17 707 85
rect 1409 17 1443 85
rect 1547 17 1581 85
rect 2651 17 2685 85
rect 2881 17 2915 85
rect 121 69 155 85
rect 351 69 385 85
rect 535 69 569 85
rect 857 69 891 85
rect 995 69 1029 85
rect 1087 69 1121 85
rect 1225 69 1259 85
rect 1731 69 1765 85
rect 1915 69 1949 85
rect 2007 69 2041 85
rect 2099 69 2133 85
rect 2237 69 2271 85
rect 2329 69 2363 85
rect 2421 69 2455 85
rect 2559 69 2593 85
rect 2973 69 3007 85
rect 569 85 581 119
rect 983 85 995 119
rect 1639 85 1731 119
rect 1903 85 1915 119
rect 2455 85 2467 119
rect 3007 85 3099 119
rect 121 119 155 153
rect 213 119 247 153
rect 351 119 385 153
rect 443 119 477 153
rect 535 119 569 153
rect 673 119 707 135
rect 857 119 891 153
rect 995 119 1029 153
rect 1087 119 1121 153
rect 1225 119 1259 153
rect 1409 119 1443 153
rect 1547 119 1581 135
rect 1639 119 1673 153
rect 1731 119 1765 135
rect 1915 119 1949 221
rect 2007 119 2041 153
rect 2099 119 2133 153
rect 2237 119 2271 153
rect 2329 119 2363 153
rect 2421 119 2455 135
rect 2559 119 2593 221
rect 2651 119 2685 135
rect 2881 119 2915 135
rect 2973 119 3007 135
rect 3065 119 3099 221
rect 29 153 121 187
rect 339 153 351 187
rect 29 187 63 561
rect 121 187 155 203
rect 213 187 247 203
rect 351 187 385 203
rect 443 187 477 203
rect 535 187 569 203
rect 995 187 1029 203
rect 1087 187 1121 221
rect 1225 187 1259 289
rect 1409 187 1443 203
rect 795 221 811 255
rect 845 221 861 255
rect 1535 221 1685 255
rect 1719 221 1811 255
rect 2037 221 2053 255
rect 2087 221 2283 255
rect 2317 221 2467 255
rect 2501 221 2651 255
rect 2835 221 2927 255
rect 2961 221 2977 255
rect 3019 221 3099 255
rect 811 255 845 289
rect 1777 255 1811 289
rect 3019 255 3053 289
rect 247 289 259 323
rect 293 289 397 323
rect 431 289 1133 323
rect 1167 289 1259 323
rect 1397 289 1685 323
rect 1777 289 2007 323
rect 2513 289 2697 323
rect 2731 289 3053 323
rect 1777 323 1811 357
rect 2513 323 2547 357
rect 2743 323 2777 425
rect 2973 323 3007 561
rect 213 357 431 391
rect 535 357 581 391
rect 615 357 719 391
rect 753 357 903 391
rect 937 357 953 391
rect 1347 357 1363 391
rect 1397 357 1593 391
rect 1627 357 1643 391
rect 1761 357 1777 391
rect 1811 357 1827 391
rect 1869 357 2099 391
rect 2421 357 2547 391
rect 213 391 247 425
rect 397 391 431 425
rect 535 391 569 493
rect 1593 391 1627 493
rect 1869 391 1903 425
rect 2421 391 2455 425
rect 151 425 167 459
rect 201 425 247 459
rect 397 425 443 459
rect 799 425 1317 459
rect 1685 425 1765 459
rect 1857 425 1903 459
rect 1945 425 1961 459
rect 1995 425 2145 459
rect 2179 425 2375 459
rect 2409 425 2455 459
rect 2589 425 2605 459
rect 2639 425 2777 459
rect 305 459 339 561
rect 811 459 845 493
rect 1317 459 1351 493
rect 1685 459 1719 493
rect 2513 459 2547 629
rect 473 493 489 527
rect 523 493 569 527
rect 795 493 811 527
rect 845 493 861 527
rect 1025 493 1041 527
rect 1075 493 1179 527
rect 1255 493 1271 527
rect 1305 493 1351 527
rect 1443 493 1455 527
rect 1489 493 1505 527
rect 1593 493 1685 527
rect 1719 493 1735 527
rect 2317 493 2363 527
rect 627 527 661 629
rect 949 527 983 629
rect 2007 527 2041 629
rect 2099 527 2133 629
rect 2191 527 2225 629
rect 2329 527 2363 629
rect 2421 527 2455 629
rect 2651 527 2685 561
rect 121 545 155 561
rect 213 545 247 561
rect 2743 545 2777 561
rect 2881 545 2915 561
rect 29 561 121 595
rect 121 595 155 629
rect 213 595 247 629
rect 305 595 339 629
rect 765 595 799 629
rect 1087 595 1121 629
rect 1317 595 1351 629
rect 1501 595 1535 629
rect 1639 595 1673 629
rect 1823 595 1857 629
rect 2651 595 2685 629
rect 2743 595 2777 629
rect 2881 595 2915 629
rect 2973 595 3007 629
rect 535 613 569 629
rect 857 613 891 629
rect 1179 613 1213 629
rect 1409 613 1443 629
rect 1731 613 1765 629
rect 121 663 155 679
rect 213 663 247 799
rect 305 663 339 679
rect 535 663 569 799
rect 627 663 661 679
rect 765 663 799 679
rect 857 663 891 799
rect 949 663 983 679
rect 1087 663 1121 679
rect 1179 663 1213 799
rect 1317 663 1351 679
rect 1409 663 1443 799
rect 1501 663 1535 679
rect 1639 663 1673 679
rect 1731 663 1765 799
rect 1823 663 1857 679
rect 2007 663 2041 679
rect 2099 663 2133 679
rect 2191 663 2225 679
rect 2329 663 2363 679
rect 2421 663 2455 679
rect 2513 663 2547 679
rect 2651 663 2685 679
rect 2743 663 2777 799
rect 2881 663 2915 799
rect 2973 663 3007 679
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
rect 2823 799 2881 833
rect 2915 799 2973 833
rect 3007 799 3065 833
rect 3099 799 3128 833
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
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 581 85 615 119
rect 949 85 983 119
rect 1869 85 1903 119
rect 2467 85 2501 119
rect 305 153 339 187
rect 857 153 891 187
rect 1639 153 1673 187
rect 2007 153 2041 187
rect 2099 153 2133 187
rect 2237 153 2271 187
rect 2329 153 2363 187
rect 1087 221 1121 255
rect 1501 221 1535 255
rect 1915 221 1949 255
rect 2651 221 2685 255
rect 213 289 247 323
rect 1363 289 1397 323
rect 1685 289 1719 323
rect 2007 289 2041 323
rect 2099 357 2133 391
rect 305 425 339 459
rect 443 425 477 459
rect 765 425 799 459
rect 1317 425 1351 459
rect 1823 425 1857 459
rect 2513 425 2547 459
rect 627 493 661 527
rect 949 493 983 527
rect 1179 493 1213 527
rect 1409 493 1443 527
rect 2007 493 2041 527
rect 2099 493 2133 527
rect 2191 493 2225 527
rect 2283 493 2317 527
rect 2421 493 2455 527
rect 2651 493 2685 527
rect 765 561 799 595
rect 1087 561 1121 595
rect 1317 561 1351 595
rect 1501 561 1535 595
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
rect 2513 799 2547 833
rect 2605 799 2639 833
rect 2697 799 2731 833
rect 2789 799 2823 833
rect 2881 799 2915 833
rect 2973 799 3007 833
rect 3065 799 3099 833
<< metal1 >>
rect 0 -48 3128 -17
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
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3128 17
rect 0 17 3128 48
rect 569 79 627 85
rect 937 79 995 85
rect 1857 79 1915 85
rect 2455 79 2513 85
rect 569 85 581 119
rect 615 85 627 88
rect 937 85 949 88
rect 983 85 995 119
rect 1857 85 1869 88
rect 1903 85 1915 119
rect 2455 85 2467 119
rect 2501 85 2513 88
rect 615 88 949 116
rect 1182 88 1869 116
rect 2501 88 2544 119
rect 615 116 627 119
rect 937 116 949 119
rect 1182 116 1210 156
rect 1857 116 1869 119
rect 569 119 627 125
rect 937 119 995 125
rect 1857 119 1915 125
rect 2455 119 2544 125
rect 2516 125 2544 419
rect 293 147 351 153
rect 845 147 903 153
rect 1627 147 1685 153
rect 1995 147 2053 153
rect 2087 147 2145 153
rect 2225 147 2283 153
rect 2317 147 2375 153
rect 293 153 305 187
rect 339 153 351 187
rect 845 153 857 187
rect 891 153 903 156
rect 1627 153 1639 187
rect 1673 153 1685 187
rect 1995 153 2007 156
rect 2041 153 2053 187
rect 2087 153 2099 187
rect 2133 153 2145 187
rect 2225 153 2237 187
rect 2271 153 2283 187
rect 2317 153 2329 187
rect 2363 153 2375 156
rect 891 156 1210 184
rect 1826 156 2007 184
rect 2363 156 2452 184
rect 891 184 903 187
rect 1826 184 1854 360
rect 1995 184 2007 187
rect 2363 184 2375 187
rect 2424 184 2452 487
rect 293 187 351 193
rect 845 187 903 193
rect 1627 187 1685 193
rect 1995 187 2053 193
rect 2087 187 2145 193
rect 2225 187 2283 193
rect 2317 187 2375 193
rect 308 193 336 419
rect 860 193 888 496
rect 1642 193 1670 224
rect 2102 193 2130 224
rect 2240 193 2268 224
rect 1075 215 1133 221
rect 1489 215 1547 221
rect 1903 215 1961 221
rect 2639 215 2697 221
rect 1075 221 1087 255
rect 1121 221 1133 224
rect 1489 221 1501 224
rect 1535 221 1547 255
rect 1903 221 1915 255
rect 1949 221 1961 255
rect 2639 221 2651 255
rect 2685 221 2697 255
rect 1121 224 1501 252
rect 1596 224 1670 252
rect 2010 224 2176 252
rect 2240 224 2314 252
rect 1121 252 1133 255
rect 1489 252 1501 255
rect 1596 252 1624 496
rect 2010 252 2038 283
rect 2148 252 2176 292
rect 2286 252 2314 487
rect 1075 255 1133 261
rect 1489 255 1547 261
rect 1903 255 1961 261
rect 2639 255 2697 261
rect 1090 261 1118 496
rect 1504 261 1532 555
rect 1918 261 1946 428
rect 2654 261 2682 487
rect 201 283 259 289
rect 1351 283 1409 289
rect 1673 283 1731 289
rect 1995 283 2053 289
rect 201 289 213 323
rect 247 289 259 323
rect 1351 289 1363 323
rect 1397 289 1409 323
rect 1673 289 1685 323
rect 1719 289 1731 292
rect 1995 289 2007 323
rect 2041 289 2053 323
rect 1719 292 1762 323
rect 2148 292 2222 320
rect 2194 320 2222 487
rect 201 323 259 329
rect 1351 323 1409 329
rect 1673 323 1762 329
rect 1995 323 2053 329
rect 216 329 244 496
rect 1366 329 1394 360
rect 1734 329 1762 360
rect 2087 351 2145 357
rect 2087 357 2099 391
rect 2133 357 2145 391
rect 1320 360 1394 388
rect 1734 360 1854 388
rect 1320 388 1348 419
rect 1826 388 1854 419
rect 2087 391 2145 397
rect 2102 397 2130 487
rect 293 419 351 425
rect 431 419 489 425
rect 753 419 811 425
rect 1305 419 1363 425
rect 1811 419 1869 425
rect 2501 419 2559 425
rect 293 425 305 459
rect 339 425 351 459
rect 431 425 443 459
rect 477 425 489 428
rect 753 425 765 428
rect 799 425 811 459
rect 1305 425 1317 459
rect 1351 425 1363 459
rect 1811 425 1823 459
rect 1857 425 1869 459
rect 2501 425 2513 459
rect 2547 425 2559 459
rect 477 428 765 456
rect 1918 428 2038 456
rect 477 456 489 459
rect 753 456 765 459
rect 2010 456 2038 487
rect 293 459 351 465
rect 431 459 489 465
rect 753 459 811 465
rect 1305 459 1363 465
rect 1811 459 1869 465
rect 2501 459 2559 465
rect 615 487 673 493
rect 937 487 995 493
rect 1167 487 1225 493
rect 1397 487 1455 493
rect 1995 487 2053 493
rect 2087 487 2145 493
rect 2179 487 2237 493
rect 2271 487 2329 493
rect 2409 487 2467 493
rect 2639 487 2697 493
rect 615 493 627 527
rect 661 493 673 496
rect 937 493 949 527
rect 983 493 995 496
rect 1167 493 1179 527
rect 1213 493 1225 496
rect 1397 493 1409 496
rect 1443 493 1455 527
rect 1995 493 2007 527
rect 2041 493 2053 527
rect 2087 493 2099 527
rect 2133 493 2145 527
rect 2179 493 2191 527
rect 2225 493 2237 527
rect 2271 493 2283 527
rect 2317 493 2329 527
rect 2409 493 2421 496
rect 2455 493 2467 527
rect 2639 493 2651 527
rect 2685 493 2697 527
rect 216 496 566 524
rect 661 496 888 524
rect 983 496 1118 524
rect 1213 496 1409 524
rect 1596 496 1670 524
rect 2378 496 2421 527
rect 538 524 566 564
rect 661 524 673 527
rect 860 524 888 564
rect 983 524 995 527
rect 1213 524 1225 527
rect 1397 524 1409 527
rect 1642 524 1670 555
rect 615 527 673 533
rect 937 527 995 533
rect 1167 527 1225 533
rect 1397 527 1455 533
rect 1995 527 2053 533
rect 2087 527 2145 533
rect 2179 527 2237 533
rect 2271 527 2329 533
rect 2378 527 2467 533
rect 2639 527 2697 533
rect 1412 533 1440 632
rect 2286 533 2314 564
rect 2378 533 2406 632
rect 753 555 811 561
rect 1075 555 1133 561
rect 1305 555 1363 561
rect 1489 555 1547 561
rect 1627 555 1685 561
rect 1811 555 1869 561
rect 753 561 765 595
rect 799 561 811 595
rect 1075 561 1087 564
rect 1121 561 1133 595
rect 1305 561 1317 595
rect 1351 561 1363 595
rect 1489 561 1501 595
rect 1535 561 1547 595
rect 1627 561 1639 595
rect 1673 561 1685 564
rect 1811 561 1823 564
rect 1857 561 1869 564
rect 538 564 704 592
rect 860 564 1087 592
rect 1673 564 1823 592
rect 1857 564 2314 592
rect 676 592 704 632
rect 1075 592 1087 595
rect 1673 592 1685 595
rect 1811 592 1823 595
rect 1857 592 1869 595
rect 753 595 811 601
rect 1075 595 1133 601
rect 1305 595 1363 601
rect 1489 595 1547 601
rect 1627 595 1685 601
rect 1811 595 1869 601
rect 768 601 796 632
rect 1320 601 1348 632
rect 676 632 1348 660
rect 1412 632 2406 660
rect 0 695 3128 733
rect 0 768 3128 799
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
rect 2823 799 2881 833
rect 2915 799 2973 833
rect 3007 799 3065 833
rect 3099 799 3128 833
rect 0 833 3128 864
<< labels >>
flabel metal1 s 0 -48 3128 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 3128 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 3128 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 3128 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 3166 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 2835 221 2869 255 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 2467 85 2501 119 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 2513 613 2547 679 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel metal1 s 2470 88 2498 116 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 535 357 569 391 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1685 425 1719 459 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel locali s 305 153 339 187 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
flabel locali s 305 545 339 679 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
flabel metal1 s 308 156 336 184 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 3128 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
