magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 3074 854
<< pwell >>
rect 0 0 3036 312
<< scnmos >>
rect 123 72 153 156
rect 215 72 245 156
rect 445 72 475 156
rect 537 72 567 156
rect 767 72 797 200
rect 997 72 1027 156
rect 1227 72 1257 200
rect 1457 72 1487 200
rect 1549 72 1579 200
rect 1779 72 1809 156
rect 2009 72 2039 200
rect 2101 72 2131 200
rect 2331 72 2361 156
rect 2423 72 2453 156
rect 2653 72 2683 156
rect 2745 72 2775 156
<< scpmos >>
rect 767 508 797 676
rect 1227 508 1257 676
rect 123 548 153 676
rect 215 548 245 676
rect 445 592 475 676
rect 537 592 567 676
rect 997 592 1027 676
rect 1457 592 1487 676
rect 1549 592 1579 676
rect 1779 592 1809 676
rect 1871 592 1901 676
rect 2101 592 2131 676
rect 2331 592 2361 676
rect 2561 592 2591 676
rect 2653 592 2683 676
rect 2883 592 2913 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 85
rect 245 72 301 85
rect 389 72 445 85
rect 475 72 537 156
rect 567 72 623 85
rect 711 72 767 85
rect 797 72 853 85
rect 941 72 997 85
rect 1027 72 1083 85
rect 1171 72 1227 85
rect 1257 72 1313 85
rect 1401 72 1457 85
rect 1487 72 1549 200
rect 1579 72 1635 85
rect 1723 72 1779 85
rect 1809 72 1865 85
rect 1953 72 2009 85
rect 2039 72 2101 200
rect 2131 72 2187 85
rect 2275 72 2331 85
rect 2361 72 2423 85
rect 2453 72 2509 85
rect 2597 72 2653 85
rect 2683 72 2745 156
rect 2775 72 2831 85
rect 67 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 215 119
rect 245 85 259 119
rect 293 85 301 119
rect 389 85 397 119
rect 431 85 445 119
rect 567 85 581 119
rect 615 85 623 119
rect 711 85 719 119
rect 753 85 767 119
rect 797 85 811 119
rect 845 85 853 119
rect 941 85 949 119
rect 983 85 997 119
rect 1027 85 1041 119
rect 1075 85 1083 119
rect 1171 85 1179 119
rect 1213 85 1227 119
rect 1257 85 1271 119
rect 1305 85 1313 119
rect 1401 85 1409 119
rect 1443 85 1457 119
rect 1579 85 1593 119
rect 1627 85 1635 119
rect 1723 85 1731 119
rect 1765 85 1779 119
rect 1809 85 1823 119
rect 1857 85 1865 119
rect 1953 85 1961 119
rect 1995 85 2009 119
rect 2131 85 2145 119
rect 2179 85 2187 119
rect 2275 85 2283 119
rect 2317 85 2331 119
rect 2361 85 2375 119
rect 2409 85 2423 119
rect 2453 85 2467 119
rect 2501 85 2509 119
rect 2597 85 2605 119
rect 2639 85 2653 119
rect 2775 85 2789 119
rect 2823 85 2831 119
rect 67 119 123 156
rect 153 119 215 156
rect 245 119 301 156
rect 389 119 445 156
rect 567 119 623 156
rect 711 119 767 153
rect 797 119 853 153
rect 941 119 997 156
rect 1027 119 1083 156
rect 1171 119 1227 153
rect 1257 119 1313 153
rect 1401 119 1457 153
rect 1579 119 1635 153
rect 1723 119 1779 156
rect 1809 119 1865 156
rect 1953 119 2009 153
rect 2131 119 2187 153
rect 2275 119 2331 156
rect 2361 119 2423 156
rect 2453 119 2509 156
rect 2597 119 2653 156
rect 2775 119 2831 156
rect 711 153 719 187
rect 753 153 767 187
rect 797 153 811 187
rect 845 153 853 187
rect 1171 153 1179 187
rect 1213 153 1227 187
rect 1257 153 1271 187
rect 1305 153 1313 187
rect 1401 153 1409 187
rect 1443 153 1457 187
rect 1579 153 1593 187
rect 1627 153 1635 187
rect 1953 153 1961 187
rect 1995 153 2009 187
rect 2131 153 2145 187
rect 2179 153 2187 187
rect 711 187 767 200
rect 797 187 853 200
rect 1171 187 1227 200
rect 1257 187 1313 200
rect 1401 187 1457 200
rect 1579 187 1635 200
rect 1953 187 2009 200
rect 2131 187 2187 200
<< pdiff >>
rect 711 508 767 561
rect 797 508 853 561
rect 1171 508 1227 561
rect 1257 508 1313 561
rect 67 548 123 561
rect 153 548 215 561
rect 245 548 301 561
rect 67 561 75 595
rect 109 561 123 595
rect 153 561 167 595
rect 201 561 215 595
rect 245 561 259 595
rect 293 561 301 595
rect 711 561 719 595
rect 753 561 767 595
rect 797 561 811 595
rect 845 561 853 595
rect 1171 561 1179 595
rect 1213 561 1227 595
rect 1257 561 1271 595
rect 1305 561 1313 595
rect 389 592 445 629
rect 475 592 537 629
rect 567 592 623 629
rect 941 592 997 629
rect 1027 592 1083 629
rect 1401 592 1457 629
rect 1487 592 1549 629
rect 1579 592 1635 629
rect 1723 592 1779 629
rect 1809 592 1871 629
rect 1901 592 1957 629
rect 2045 592 2101 629
rect 2131 592 2187 629
rect 2275 592 2331 629
rect 2361 592 2417 629
rect 2505 592 2561 629
rect 2591 592 2653 629
rect 2683 592 2739 629
rect 2827 592 2883 629
rect 2913 592 2969 629
rect 67 595 123 629
rect 153 595 215 629
rect 245 595 301 629
rect 711 595 767 629
rect 797 595 853 629
rect 1171 595 1227 629
rect 1257 595 1313 629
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
rect 1075 629 1083 663
rect 1171 629 1179 663
rect 1213 629 1227 663
rect 1257 629 1271 663
rect 1305 629 1313 663
rect 1401 629 1409 663
rect 1443 629 1457 663
rect 1487 629 1501 663
rect 1535 629 1549 663
rect 1579 629 1593 663
rect 1627 629 1635 663
rect 1723 629 1731 663
rect 1765 629 1779 663
rect 1809 629 1823 663
rect 1857 629 1871 663
rect 1901 629 1915 663
rect 1949 629 1957 663
rect 2045 629 2053 663
rect 2087 629 2101 663
rect 2131 629 2145 663
rect 2179 629 2187 663
rect 2275 629 2283 663
rect 2317 629 2331 663
rect 2361 629 2375 663
rect 2409 629 2417 663
rect 2505 629 2513 663
rect 2547 629 2561 663
rect 2591 629 2605 663
rect 2639 629 2653 663
rect 2683 629 2697 663
rect 2731 629 2739 663
rect 2827 629 2835 663
rect 2869 629 2883 663
rect 2913 629 2927 663
rect 2961 629 2969 663
rect 67 663 123 676
rect 153 663 215 676
rect 245 663 301 676
rect 389 663 445 676
rect 475 663 537 676
rect 567 663 623 676
rect 711 663 767 676
rect 797 663 853 676
rect 941 663 997 676
rect 1027 663 1083 676
rect 1171 663 1227 676
rect 1257 663 1313 676
rect 1401 663 1457 676
rect 1487 663 1549 676
rect 1579 663 1635 676
rect 1723 663 1779 676
rect 1809 663 1871 676
rect 1901 663 1957 676
rect 2045 663 2101 676
rect 2131 663 2187 676
rect 2275 663 2331 676
rect 2361 663 2417 676
rect 2505 663 2561 676
rect 2591 663 2653 676
rect 2683 663 2739 676
rect 2827 663 2883 676
rect 2913 663 2969 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 445 46 475 72
rect 537 46 567 72
rect 767 46 797 72
rect 997 46 1027 72
rect 1227 46 1257 72
rect 1457 46 1487 72
rect 1549 46 1579 72
rect 1779 46 1809 72
rect 2009 46 2039 72
rect 2101 46 2131 72
rect 2331 46 2361 72
rect 2423 46 2453 72
rect 2653 46 2683 72
rect 2745 46 2775 72
rect 123 156 153 205
rect 215 156 245 409
rect 445 156 475 341
rect 537 156 567 477
rect 997 156 1027 205
rect 1779 156 1809 205
rect 2331 156 2361 205
rect 2423 156 2453 477
rect 2653 156 2683 341
rect 2745 156 2775 205
rect 767 200 797 341
rect 1227 200 1257 409
rect 1457 200 1487 409
rect 1549 200 1579 273
rect 2009 200 2039 477
rect 2101 200 2131 273
rect 111 205 165 221
rect 985 205 1039 221
rect 1767 205 1821 221
rect 2319 205 2373 221
rect 2549 205 2603 221
rect 2733 205 2787 221
rect 2871 205 2925 221
rect 111 221 121 255
rect 155 221 165 255
rect 985 221 995 255
rect 1029 221 1039 255
rect 1767 221 1777 255
rect 1811 221 1821 255
rect 2319 221 2329 255
rect 2363 221 2373 255
rect 2549 221 2559 255
rect 2593 221 2603 255
rect 2733 221 2743 255
rect 2777 221 2787 255
rect 2871 221 2881 255
rect 2915 221 2925 255
rect 111 255 165 271
rect 985 255 1039 271
rect 1767 255 1821 271
rect 2319 255 2373 271
rect 2549 255 2603 271
rect 2733 255 2787 271
rect 2871 255 2925 271
rect 123 271 153 548
rect 2561 271 2591 592
rect 2883 271 2913 592
rect 1537 273 1591 289
rect 2089 273 2143 289
rect 1537 289 1547 323
rect 1581 289 1591 323
rect 2089 289 2099 323
rect 2133 289 2143 323
rect 1537 323 1591 339
rect 2089 323 2143 339
rect 1549 339 1579 592
rect 2101 339 2131 592
rect 433 341 487 357
rect 755 341 809 357
rect 1767 341 1821 357
rect 2319 341 2373 357
rect 2641 341 2695 357
rect 433 357 443 391
rect 477 357 487 391
rect 755 357 765 391
rect 799 357 809 391
rect 1767 357 1777 391
rect 1811 357 1821 391
rect 2319 357 2329 391
rect 2363 357 2373 391
rect 2641 357 2651 391
rect 2685 357 2695 391
rect 433 391 487 407
rect 755 391 809 407
rect 1767 391 1821 407
rect 2319 391 2373 407
rect 2641 391 2695 407
rect 445 407 475 592
rect 767 407 797 508
rect 1779 407 1809 592
rect 2331 407 2361 592
rect 203 409 257 425
rect 1215 409 1269 425
rect 1445 409 1499 425
rect 203 425 213 459
rect 247 425 257 459
rect 1215 425 1225 459
rect 1259 425 1269 459
rect 1445 425 1455 459
rect 1489 425 1499 459
rect 203 459 257 475
rect 1215 459 1269 475
rect 1445 459 1499 475
rect 215 475 245 548
rect 1227 475 1257 508
rect 1457 475 1487 592
rect 525 477 579 493
rect 985 477 1039 493
rect 1859 477 1913 493
rect 1997 477 2051 493
rect 2411 477 2465 493
rect 2641 477 2695 493
rect 525 493 535 527
rect 569 493 579 527
rect 985 493 995 527
rect 1029 493 1039 527
rect 1859 493 1869 527
rect 1903 493 1913 527
rect 1997 493 2007 527
rect 2041 493 2051 527
rect 2411 493 2421 527
rect 2455 493 2465 527
rect 2641 493 2651 527
rect 2685 493 2695 527
rect 525 527 579 543
rect 985 527 1039 543
rect 1859 527 1913 543
rect 1997 527 2051 543
rect 2411 527 2465 543
rect 2641 527 2695 543
rect 537 543 567 592
rect 997 543 1027 592
rect 1871 543 1901 592
rect 2653 543 2683 592
rect 123 676 153 702
rect 215 676 245 702
rect 445 676 475 702
rect 537 676 567 702
rect 767 676 797 702
rect 997 676 1027 702
rect 1227 676 1257 702
rect 1457 676 1487 702
rect 1549 676 1579 702
rect 1779 676 1809 702
rect 1871 676 1901 702
rect 2101 676 2131 702
rect 2331 676 2361 702
rect 2561 676 2591 702
rect 2653 676 2683 702
rect 2883 676 2913 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 259 85 293 119
rect 397 85 431 119
rect 581 85 615 119
rect 719 85 753 119
rect 811 85 845 119
rect 949 85 983 119
rect 1041 85 1075 119
rect 1179 85 1213 119
rect 1271 85 1305 119
rect 1409 85 1443 119
rect 1593 85 1627 119
rect 1731 85 1765 119
rect 1823 85 1857 119
rect 1961 85 1995 119
rect 2145 85 2179 119
rect 2283 85 2317 119
rect 2375 85 2409 119
rect 2467 85 2501 119
rect 2605 85 2639 119
rect 2789 85 2823 119
rect 719 153 753 187
rect 811 153 845 187
rect 1179 153 1213 187
rect 1271 153 1305 187
rect 1409 153 1443 187
rect 1593 153 1627 187
rect 1961 153 1995 187
rect 2145 153 2179 187
<< pdiffc >>
rect 75 561 109 595
rect 167 561 201 595
rect 259 561 293 595
rect 719 561 753 595
rect 811 561 845 595
rect 1179 561 1213 595
rect 1271 561 1305 595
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
rect 1179 629 1213 663
rect 1271 629 1305 663
rect 1409 629 1443 663
rect 1501 629 1535 663
rect 1593 629 1627 663
rect 1731 629 1765 663
rect 1823 629 1857 663
rect 1915 629 1949 663
rect 2053 629 2087 663
rect 2145 629 2179 663
rect 2283 629 2317 663
rect 2375 629 2409 663
rect 2513 629 2547 663
rect 2605 629 2639 663
rect 2697 629 2731 663
rect 2835 629 2869 663
rect 2927 629 2961 663
<< polycont >>
rect 121 221 155 255
rect 995 221 1029 255
rect 1777 221 1811 255
rect 2329 221 2363 255
rect 2559 221 2593 255
rect 2743 221 2777 255
rect 2881 221 2915 255
rect 1547 289 1581 323
rect 2099 289 2133 323
rect 443 357 477 391
rect 765 357 799 391
rect 1777 357 1811 391
rect 2329 357 2363 391
rect 2651 357 2685 391
rect 213 425 247 459
rect 1225 425 1259 459
rect 1455 425 1489 459
rect 535 493 569 527
rect 995 493 1029 527
rect 1869 493 1903 527
rect 2007 493 2041 527
rect 2421 493 2455 527
rect 2651 493 2685 527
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
rect 3007 -17 3036 17
rect 167 17 201 85
rect 581 17 615 85
rect 719 17 753 85
rect 1179 17 1213 85
rect 1593 17 1627 85
rect 1961 17 1995 85
rect 2789 17 2823 85
rect 75 69 109 85
rect 259 69 293 85
rect 397 69 431 85
rect 811 69 845 85
rect 949 69 983 85
rect 1041 69 1075 85
rect 1271 69 1305 85
rect 1409 69 1443 85
rect 1731 69 1765 85
rect 1823 69 1857 85
rect 2145 69 2179 85
rect 2283 69 2317 85
rect 2375 69 2409 85
rect 2467 69 2501 85
rect 2605 69 2639 85
rect 29 85 75 119
rect 431 85 489 119
rect 937 85 949 119
rect 1075 85 1087 119
rect 1719 85 1731 119
rect 1857 85 1869 119
rect 2087 85 2145 119
rect 2501 85 2605 119
rect 29 119 109 135
rect 167 119 201 135
rect 259 119 293 221
rect 397 119 431 135
rect 489 119 523 289
rect 581 119 615 135
rect 719 119 753 153
rect 811 119 845 153
rect 949 119 983 135
rect 1041 119 1075 135
rect 1179 119 1213 153
rect 1271 119 1305 153
rect 1409 119 1443 153
rect 1501 119 1535 221
rect 1593 119 1627 153
rect 1731 119 1765 135
rect 1823 119 1857 135
rect 1961 119 1995 153
rect 2053 119 2087 221
rect 2145 119 2179 153
rect 2283 119 2317 153
rect 2375 119 2409 153
rect 2467 119 2501 135
rect 2605 119 2639 153
rect 2697 119 2731 221
rect 2789 119 2823 135
rect 29 135 63 289
rect 1305 153 1351 187
rect 2237 153 2317 187
rect 719 187 753 203
rect 811 187 845 289
rect 1179 187 1213 203
rect 1271 187 1351 203
rect 1409 187 1443 221
rect 1593 187 1627 203
rect 1961 187 1995 203
rect 2145 187 2179 203
rect 2237 187 2271 493
rect 1317 203 1351 221
rect 105 221 121 255
rect 155 221 201 255
rect 937 221 995 255
rect 1029 221 1041 255
rect 1761 221 1777 255
rect 1811 221 1903 255
rect 2313 221 2329 255
rect 2363 221 2409 255
rect 2543 221 2559 255
rect 2593 221 2609 255
rect 2697 221 2743 255
rect 2777 221 2881 255
rect 2915 221 2931 255
rect 167 255 201 323
rect 1409 255 1443 289
rect 1685 255 1719 289
rect 1869 255 1903 289
rect 2375 255 2409 289
rect 2559 255 2593 289
rect 29 289 109 323
rect 995 289 1443 323
rect 1531 289 1547 323
rect 1581 289 1593 323
rect 1685 289 1811 323
rect 1995 289 2041 323
rect 2083 289 2099 323
rect 2133 289 2145 323
rect 2375 289 2455 323
rect 2547 289 2593 323
rect 2731 289 2777 323
rect 75 323 109 425
rect 995 323 1029 357
rect 1777 323 1811 357
rect 2007 323 2041 425
rect 2421 323 2455 357
rect 2559 323 2593 357
rect 2743 323 2777 425
rect 427 357 443 391
rect 477 357 765 391
rect 799 357 1029 391
rect 1121 357 1719 391
rect 1761 357 1777 391
rect 1811 357 1903 391
rect 2313 357 2329 391
rect 2363 357 2379 391
rect 2421 357 2501 391
rect 2559 357 2651 391
rect 2685 357 2701 391
rect 1685 391 1719 425
rect 1869 391 1903 425
rect 2329 391 2363 425
rect 2467 391 2501 425
rect 75 425 213 459
rect 247 425 719 459
rect 1213 425 1225 459
rect 1259 425 1275 459
rect 1439 425 1455 459
rect 1489 425 1593 459
rect 1685 425 1811 459
rect 1869 425 1915 459
rect 2007 425 2133 459
rect 2363 425 2409 459
rect 2467 425 2547 459
rect 2685 425 2961 459
rect 75 459 109 561
rect 811 459 845 561
rect 995 459 1029 493
rect 1593 459 1627 493
rect 1777 459 1811 493
rect 2099 459 2133 493
rect 2375 459 2409 493
rect 2513 459 2547 493
rect 2927 459 2961 629
rect 519 493 535 527
rect 569 493 627 527
rect 979 493 995 527
rect 1029 493 1045 527
rect 1489 493 1535 527
rect 1593 493 1719 527
rect 1777 493 1869 527
rect 1903 493 2007 527
rect 2041 493 2057 527
rect 2099 493 2179 527
rect 2237 493 2317 527
rect 2375 493 2421 527
rect 2455 493 2471 527
rect 2547 493 2651 527
rect 2685 493 2701 527
rect 259 527 293 561
rect 1271 527 1305 561
rect 1501 527 1535 629
rect 1685 527 1719 561
rect 2145 527 2179 561
rect 2283 527 2317 629
rect 2743 527 2777 561
rect 167 545 201 561
rect 719 545 753 561
rect 1179 545 1213 561
rect 937 561 983 595
rect 1041 561 1087 595
rect 1685 561 1765 595
rect 2375 561 2421 595
rect 2697 561 2777 595
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
rect 489 595 523 629
rect 719 595 753 629
rect 811 595 845 629
rect 949 595 983 629
rect 1041 595 1075 629
rect 1179 595 1213 629
rect 1271 595 1305 629
rect 1731 595 1765 629
rect 1823 595 1857 629
rect 2145 595 2179 629
rect 2375 595 2409 629
rect 2605 595 2639 629
rect 2697 595 2731 629
rect 397 613 431 629
rect 581 613 615 629
rect 1409 613 1443 629
rect 1593 613 1627 629
rect 1915 613 1949 629
rect 2053 613 2087 629
rect 2513 613 2547 629
rect 2835 613 2869 629
rect 75 663 109 679
rect 167 663 201 799
rect 259 663 293 679
rect 397 663 431 799
rect 489 663 523 679
rect 581 663 615 799
rect 719 663 753 799
rect 811 663 845 679
rect 949 663 983 679
rect 1041 663 1075 679
rect 1179 663 1213 799
rect 1271 663 1305 679
rect 1409 663 1443 799
rect 1501 663 1535 679
rect 1593 663 1627 799
rect 1731 663 1765 679
rect 1823 663 1857 679
rect 1915 663 1949 799
rect 2053 663 2087 799
rect 2145 663 2179 679
rect 2283 663 2317 679
rect 2375 663 2409 679
rect 2513 663 2547 799
rect 2605 663 2639 679
rect 2697 663 2731 679
rect 2835 663 2869 799
rect 2927 663 2961 679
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
rect 3007 799 3036 833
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
rect 489 85 523 119
rect 903 85 937 119
rect 1087 85 1121 119
rect 1501 85 1535 119
rect 1685 85 1719 119
rect 1869 85 1903 119
rect 2053 85 2087 119
rect 2697 85 2731 119
rect 2375 153 2409 187
rect 2605 153 2639 187
rect 259 221 293 255
rect 903 221 937 255
rect 1041 221 1075 255
rect 1317 221 1351 255
rect 1409 221 1443 255
rect 1501 221 1535 255
rect 1685 221 1719 255
rect 2053 221 2087 255
rect 489 289 523 323
rect 811 289 845 323
rect 1593 289 1627 323
rect 1869 289 1903 323
rect 1961 289 1995 323
rect 2145 289 2179 323
rect 2513 289 2547 323
rect 2697 289 2731 323
rect 1087 357 1121 391
rect 719 425 753 459
rect 811 425 845 459
rect 995 425 1029 459
rect 1179 425 1213 459
rect 1593 425 1627 459
rect 1915 425 1949 459
rect 2329 425 2363 459
rect 2651 425 2685 459
rect 259 493 293 527
rect 627 493 661 527
rect 1271 493 1305 527
rect 1455 493 1489 527
rect 2513 493 2547 527
rect 2743 493 2777 527
rect 489 561 523 595
rect 903 561 937 595
rect 1087 561 1121 595
rect 1823 561 1857 595
rect 2145 561 2179 595
rect 2421 561 2455 595
rect 2605 561 2639 595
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
<< metal1 >>
rect 0 -48 3036 -17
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
rect 3007 -17 3036 17
rect 0 17 3036 48
rect 477 79 535 85
rect 891 79 949 85
rect 1075 79 1133 85
rect 1489 79 1547 85
rect 1673 79 1731 85
rect 1857 79 1915 85
rect 2041 79 2099 85
rect 2685 79 2743 85
rect 477 85 489 119
rect 523 85 535 88
rect 891 85 903 88
rect 937 85 949 119
rect 1075 85 1087 119
rect 1121 85 1133 88
rect 1489 85 1501 88
rect 1535 85 1547 88
rect 1673 85 1685 88
rect 1719 85 1731 119
rect 1857 85 1869 119
rect 1903 85 1915 88
rect 2041 85 2053 88
rect 2087 85 2099 119
rect 2685 85 2697 88
rect 2731 85 2743 119
rect 523 88 903 116
rect 1121 88 1501 116
rect 1535 88 1685 116
rect 1903 88 2053 116
rect 2148 88 2697 116
rect 523 116 535 119
rect 891 116 903 119
rect 1121 116 1133 119
rect 1489 116 1501 119
rect 1535 116 1547 119
rect 1673 116 1685 119
rect 1903 116 1915 119
rect 2041 116 2053 119
rect 2148 116 2176 156
rect 2685 116 2697 119
rect 477 119 535 125
rect 891 119 949 125
rect 1075 119 1133 125
rect 1489 119 1547 125
rect 1673 119 1731 125
rect 1857 119 1915 125
rect 2041 119 2099 125
rect 2685 119 2743 125
rect 2363 147 2421 153
rect 2593 147 2651 153
rect 2363 153 2375 187
rect 2409 153 2421 156
rect 2593 153 2605 187
rect 2639 153 2651 156
rect 722 156 934 184
rect 1182 156 1670 184
rect 1964 156 2176 184
rect 2409 156 2544 184
rect 2639 156 2728 184
rect 722 184 750 419
rect 906 184 934 215
rect 1182 184 1210 224
rect 1642 184 1670 215
rect 1964 184 1992 224
rect 2409 184 2421 187
rect 2516 184 2544 224
rect 2639 184 2651 187
rect 2700 184 2728 283
rect 2363 187 2421 193
rect 2593 187 2651 193
rect 247 215 305 221
rect 891 215 949 221
rect 1029 215 1087 221
rect 1305 215 1363 221
rect 1397 215 1455 221
rect 1489 215 1547 221
rect 1642 215 1731 221
rect 2041 215 2099 221
rect 247 221 259 255
rect 293 221 305 255
rect 891 221 903 255
rect 937 221 949 255
rect 1029 221 1041 255
rect 1075 221 1087 224
rect 1305 221 1317 255
rect 1351 221 1363 255
rect 1397 221 1409 255
rect 1443 221 1455 255
rect 1489 221 1501 255
rect 1535 221 1547 255
rect 1642 221 1685 252
rect 1719 221 1731 255
rect 2041 221 2053 255
rect 2087 221 2099 224
rect 1075 224 1210 252
rect 1780 224 1992 252
rect 2087 224 2452 252
rect 2516 224 2636 252
rect 1075 252 1087 255
rect 1673 252 1685 255
rect 1780 252 1808 292
rect 2087 252 2099 255
rect 2424 252 2452 292
rect 2608 252 2636 360
rect 247 255 305 261
rect 891 255 949 261
rect 1029 255 1087 261
rect 1305 255 1363 261
rect 1397 255 1455 261
rect 1489 255 1547 261
rect 1673 255 1731 261
rect 2041 255 2099 261
rect 262 261 290 487
rect 1320 261 1348 428
rect 1412 261 1440 487
rect 1504 261 1532 360
rect 2056 261 2084 292
rect 477 283 535 289
rect 799 283 857 289
rect 1581 283 1639 289
rect 1857 283 1915 289
rect 1949 283 2007 289
rect 2133 283 2191 289
rect 2501 283 2559 289
rect 2685 283 2743 289
rect 477 289 489 323
rect 523 289 535 323
rect 799 289 811 323
rect 845 289 857 323
rect 1581 289 1593 323
rect 1627 289 1639 292
rect 1857 289 1869 323
rect 1903 289 1915 323
rect 1949 289 1961 323
rect 1995 289 2007 292
rect 2133 289 2145 323
rect 2179 289 2191 292
rect 2501 289 2513 292
rect 2547 289 2559 323
rect 2685 289 2697 323
rect 2731 289 2743 323
rect 1627 292 1808 320
rect 1995 292 2084 320
rect 2179 292 2268 320
rect 2424 292 2513 320
rect 1627 320 1639 323
rect 1995 320 2007 323
rect 2179 320 2191 323
rect 2240 320 2268 360
rect 2501 320 2513 323
rect 477 323 535 329
rect 799 323 857 329
rect 1581 323 1639 329
rect 1857 323 1915 329
rect 1949 323 2007 329
rect 2133 323 2191 329
rect 2501 323 2559 329
rect 2685 323 2743 329
rect 492 329 520 555
rect 814 329 842 419
rect 1872 329 1900 360
rect 1075 351 1133 357
rect 1075 357 1087 360
rect 1121 357 1133 391
rect 906 360 1087 388
rect 1504 360 1624 388
rect 1734 360 2084 388
rect 2240 360 2774 388
rect 906 388 934 496
rect 1075 388 1087 391
rect 1596 388 1624 419
rect 1734 388 1762 632
rect 2056 388 2084 428
rect 2470 388 2498 428
rect 2746 388 2774 487
rect 1075 391 1133 397
rect 707 419 765 425
rect 799 419 857 425
rect 983 419 1041 425
rect 1167 419 1225 425
rect 1581 419 1639 425
rect 1903 419 1961 425
rect 2317 419 2375 425
rect 2639 419 2697 425
rect 707 425 719 459
rect 753 425 765 459
rect 799 425 811 459
rect 845 425 857 459
rect 983 425 995 459
rect 1029 425 1041 428
rect 1167 425 1179 459
rect 1213 425 1225 459
rect 1581 425 1593 459
rect 1627 425 1639 459
rect 1903 425 1915 459
rect 1949 425 1961 459
rect 2317 425 2329 428
rect 2363 425 2375 459
rect 2639 425 2651 459
rect 2685 425 2697 459
rect 1029 428 1072 459
rect 1274 428 1348 456
rect 2056 428 2329 456
rect 2424 428 2498 456
rect 1274 456 1302 487
rect 2317 456 2329 459
rect 2424 456 2452 555
rect 707 459 765 465
rect 799 459 857 465
rect 983 459 1072 465
rect 1167 459 1225 465
rect 1581 459 1639 465
rect 1903 459 1961 465
rect 2317 459 2375 465
rect 2639 459 2697 465
rect 1044 465 1072 496
rect 1182 465 1210 564
rect 1596 465 1624 564
rect 1918 465 1946 496
rect 2654 465 2682 555
rect 247 487 305 493
rect 615 487 673 493
rect 1259 487 1317 493
rect 1412 487 1501 493
rect 2501 487 2559 493
rect 2731 487 2789 493
rect 247 493 259 527
rect 293 493 305 496
rect 615 493 627 527
rect 661 493 673 496
rect 1259 493 1271 527
rect 1305 493 1317 527
rect 1412 493 1455 524
rect 1489 493 1501 527
rect 2501 493 2513 527
rect 2547 493 2559 527
rect 2731 493 2743 527
rect 2777 493 2789 527
rect 293 496 428 524
rect 661 496 934 524
rect 998 496 1072 524
rect 1918 496 2268 524
rect 293 524 305 527
rect 400 524 428 632
rect 661 524 673 527
rect 998 524 1026 632
rect 1443 524 1455 527
rect 2240 524 2268 632
rect 247 527 305 533
rect 615 527 673 533
rect 1259 527 1317 533
rect 1443 527 1501 533
rect 2501 527 2559 533
rect 2731 527 2789 533
rect 2516 533 2544 632
rect 477 555 535 561
rect 891 555 949 561
rect 1075 555 1133 561
rect 1811 555 1869 561
rect 2133 555 2191 561
rect 2409 555 2467 561
rect 2593 555 2682 561
rect 477 561 489 595
rect 523 561 535 564
rect 891 561 903 564
rect 937 561 949 595
rect 1075 561 1087 595
rect 1121 561 1133 564
rect 1811 561 1823 595
rect 1857 561 1869 595
rect 2133 561 2145 595
rect 2179 561 2191 595
rect 2409 561 2421 595
rect 2455 561 2467 595
rect 2593 561 2605 595
rect 2639 561 2682 592
rect 523 564 903 592
rect 1121 564 1624 592
rect 523 592 535 595
rect 891 592 903 595
rect 1121 592 1133 595
rect 2639 592 2651 595
rect 477 595 535 601
rect 891 595 949 601
rect 1075 595 1133 601
rect 1811 595 1869 601
rect 2133 595 2191 601
rect 2409 595 2467 601
rect 2593 595 2651 601
rect 1826 601 1854 632
rect 2148 601 2176 632
rect 400 632 1762 660
rect 1826 632 2176 660
rect 2240 632 2544 660
rect 0 695 3036 733
rect 0 768 3036 799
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
rect 3007 799 3036 833
rect 0 833 3036 864
<< labels >>
flabel metal1 s 0 -48 3036 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 3036 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 3036 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 3036 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 3074 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 167 221 201 255 0 FreeSans 200 0 0 0 CLK
port 6 nsew signal input
flabel locali s 2237 153 2271 187 0 FreeSans 200 0 0 0 D
port 7 nsew signal input
flabel locali s 627 493 661 527 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1853 493 1919 527 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel metal1 s 630 496 658 524 0 FreeSans 200 0 0 0 RESET_B
port 8 nsew signal input
flabel locali s 1593 289 1627 323 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel locali s 2727 221 2793 255 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel metal1 s 1596 292 1624 320 0 FreeSans 200 0 0 0 SET_B
port 9 nsew signal input
flabel locali s 1271 493 1305 527 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel locali s 1271 69 1305 203 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel metal1 s 1274 428 1302 456 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
flabel locali s 811 289 845 323 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
flabel locali s 811 545 845 679 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
flabel metal1 s 814 292 842 320 0 FreeSans 200 0 0 0 Q_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 3036 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
