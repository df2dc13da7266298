magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1878 854
<< pwell >>
rect 0 0 1840 312
<< scnmos >>
rect 123 72 153 272
rect 215 72 245 272
rect 307 72 337 272
rect 399 72 429 272
rect 491 72 521 272
rect 583 72 613 272
rect 1414 72 1714 156
<< scpmos >>
rect 686 476 786 676
rect 870 476 970 676
rect 1054 476 1154 676
rect 1238 476 1338 676
<< ndiff >>
rect 67 72 123 85
rect 153 72 215 85
rect 245 72 307 85
rect 337 72 399 85
rect 429 72 491 85
rect 521 72 583 85
rect 613 72 669 85
rect 1355 72 1414 85
rect 1714 72 1773 85
rect 67 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 215 119
rect 245 85 259 119
rect 293 85 307 119
rect 337 85 351 119
rect 385 85 399 119
rect 429 85 443 119
rect 477 85 491 119
rect 521 85 535 119
rect 569 85 583 119
rect 613 85 627 119
rect 661 85 669 119
rect 1355 85 1363 119
rect 1397 85 1414 119
rect 1714 85 1731 119
rect 1765 85 1773 119
rect 67 119 123 153
rect 153 119 215 153
rect 245 119 307 153
rect 337 119 399 153
rect 429 119 491 153
rect 521 119 583 153
rect 613 119 669 153
rect 1355 119 1414 156
rect 1714 119 1773 156
rect 67 153 75 187
rect 109 153 123 187
rect 153 153 167 187
rect 201 153 215 187
rect 245 153 259 187
rect 293 153 307 187
rect 337 153 351 187
rect 385 153 399 187
rect 429 153 443 187
rect 477 153 491 187
rect 521 153 535 187
rect 569 153 583 187
rect 613 153 627 187
rect 661 153 669 187
rect 67 187 123 221
rect 153 187 215 221
rect 245 187 307 221
rect 337 187 399 221
rect 429 187 491 221
rect 521 187 583 221
rect 613 187 669 221
rect 67 221 75 255
rect 109 221 123 255
rect 153 221 167 255
rect 201 221 215 255
rect 245 221 259 255
rect 293 221 307 255
rect 337 221 351 255
rect 385 221 399 255
rect 429 221 443 255
rect 477 221 491 255
rect 521 221 535 255
rect 569 221 583 255
rect 613 221 627 255
rect 661 221 669 255
rect 67 255 123 272
rect 153 255 215 272
rect 245 255 307 272
rect 337 255 399 272
rect 429 255 491 272
rect 521 255 583 272
rect 613 255 669 272
<< pdiff >>
rect 619 476 686 493
rect 786 476 870 493
rect 970 476 1054 493
rect 1154 476 1238 493
rect 1338 476 1405 493
rect 619 493 627 527
rect 661 493 686 527
rect 786 493 811 527
rect 845 493 870 527
rect 970 493 995 527
rect 1029 493 1054 527
rect 1154 493 1179 527
rect 1213 493 1238 527
rect 1338 493 1363 527
rect 1397 493 1405 527
rect 619 527 686 561
rect 786 527 870 561
rect 970 527 1054 561
rect 1154 527 1238 561
rect 1338 527 1405 561
rect 619 561 627 595
rect 661 561 686 595
rect 786 561 811 595
rect 845 561 870 595
rect 970 561 995 595
rect 1029 561 1054 595
rect 1154 561 1179 595
rect 1213 561 1238 595
rect 1338 561 1363 595
rect 1397 561 1405 595
rect 619 595 686 629
rect 786 595 870 629
rect 970 595 1054 629
rect 1154 595 1238 629
rect 1338 595 1405 629
rect 619 629 627 663
rect 661 629 686 663
rect 786 629 811 663
rect 845 629 870 663
rect 970 629 995 663
rect 1029 629 1054 663
rect 1154 629 1179 663
rect 1213 629 1238 663
rect 1338 629 1363 663
rect 1397 629 1405 663
rect 619 663 686 676
rect 786 663 870 676
rect 970 663 1054 676
rect 1154 663 1238 676
rect 1338 663 1405 676
<< poly >>
rect 123 46 153 72
rect 215 46 245 72
rect 307 46 337 72
rect 399 46 429 72
rect 491 46 521 72
rect 583 46 613 72
rect 1414 46 1714 72
rect 1414 156 1714 221
rect 1414 221 1547 255
rect 1581 221 1714 255
rect 1414 255 1714 271
rect 123 272 153 545
rect 215 272 245 409
rect 307 272 337 545
rect 399 272 429 341
rect 491 272 521 477
rect 583 272 613 341
rect 387 341 441 357
rect 571 341 625 357
rect 686 341 786 357
rect 870 341 970 357
rect 1054 341 1154 357
rect 1238 341 1338 357
rect 387 357 397 391
rect 431 357 441 391
rect 571 357 581 391
rect 615 357 625 391
rect 686 357 719 391
rect 753 357 786 391
rect 870 357 903 391
rect 937 357 970 391
rect 1054 357 1087 391
rect 1121 357 1154 391
rect 1238 357 1271 391
rect 1305 357 1338 391
rect 387 391 441 407
rect 571 391 625 407
rect 686 391 786 476
rect 870 391 970 476
rect 1054 391 1154 476
rect 1238 391 1338 476
rect 203 409 257 425
rect 203 425 213 459
rect 247 425 257 459
rect 203 459 257 475
rect 479 477 533 493
rect 479 493 489 527
rect 523 493 533 527
rect 479 527 533 543
rect 111 545 165 561
rect 295 545 349 561
rect 111 561 121 595
rect 155 561 165 595
rect 295 561 305 595
rect 339 561 349 595
rect 111 595 165 611
rect 295 595 349 611
rect 686 676 786 702
rect 870 676 970 702
rect 1054 676 1154 702
rect 1238 676 1338 702
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
rect 259 85 293 119
rect 351 85 385 119
rect 443 85 477 119
rect 535 85 569 119
rect 627 85 661 119
rect 1363 85 1397 119
rect 1731 85 1765 119
rect 75 153 109 187
rect 167 153 201 187
rect 259 153 293 187
rect 351 153 385 187
rect 443 153 477 187
rect 535 153 569 187
rect 627 153 661 187
rect 75 221 109 255
rect 167 221 201 255
rect 259 221 293 255
rect 351 221 385 255
rect 443 221 477 255
rect 535 221 569 255
rect 627 221 661 255
<< pdiffc >>
rect 627 493 661 527
rect 811 493 845 527
rect 995 493 1029 527
rect 1179 493 1213 527
rect 1363 493 1397 527
rect 627 561 661 595
rect 811 561 845 595
rect 995 561 1029 595
rect 1179 561 1213 595
rect 1363 561 1397 595
rect 627 629 661 663
rect 811 629 845 663
rect 995 629 1029 663
rect 1179 629 1213 663
rect 1363 629 1397 663
<< polycont >>
rect 1547 221 1581 255
rect 397 357 431 391
rect 581 357 615 391
rect 719 357 753 391
rect 903 357 937 391
rect 1087 357 1121 391
rect 1271 357 1305 391
rect 213 425 247 459
rect 489 493 523 527
rect 121 561 155 595
rect 305 561 339 595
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
rect 1811 -17 1840 17
rect 75 17 109 85
rect 259 17 293 85
rect 1731 17 1765 85
rect 167 69 201 85
rect 351 69 385 85
rect 443 69 477 85
rect 535 69 569 85
rect 627 69 661 85
rect 1363 69 1397 85
rect 75 119 109 153
rect 167 119 201 153
rect 259 119 293 153
rect 351 119 385 153
rect 443 119 477 153
rect 535 119 569 153
rect 627 119 661 153
rect 1363 119 1397 221
rect 1731 119 1765 135
rect 75 187 109 221
rect 167 187 201 221
rect 259 187 293 221
rect 351 187 385 221
rect 443 187 477 221
rect 535 187 569 221
rect 627 187 661 221
rect 661 221 673 255
rect 707 221 1547 255
rect 1581 221 1597 255
rect 75 255 109 271
rect 167 255 201 289
rect 259 255 293 271
rect 351 255 385 289
rect 443 255 477 289
rect 535 255 569 289
rect 627 255 661 271
rect 995 255 1029 493
rect 1363 255 1397 493
rect 719 341 753 357
rect 903 341 937 357
rect 1087 341 1121 357
rect 1271 341 1305 357
rect 381 357 397 391
rect 431 357 581 391
rect 615 357 631 391
rect 703 357 719 391
rect 753 357 769 391
rect 887 357 903 391
rect 937 357 953 391
rect 1071 357 1087 391
rect 1121 357 1137 391
rect 1255 357 1271 391
rect 1305 357 1321 391
rect 489 391 523 425
rect 719 391 753 697
rect 903 391 937 697
rect 1087 391 1121 697
rect 1271 391 1305 697
rect 197 425 213 459
rect 247 425 263 459
rect 443 425 523 459
rect 213 459 247 561
rect 489 459 523 493
rect 627 459 661 493
rect 811 477 845 493
rect 1179 477 1213 493
rect 473 493 489 527
rect 523 493 539 527
rect 627 527 661 561
rect 811 527 845 561
rect 995 527 1029 561
rect 1179 527 1213 561
rect 1363 527 1397 561
rect 105 561 121 595
rect 155 561 305 595
rect 339 561 355 595
rect 627 595 661 629
rect 811 595 845 629
rect 995 595 1029 629
rect 1179 595 1213 629
rect 1363 595 1397 629
rect 627 663 661 679
rect 811 663 845 799
rect 995 663 1029 679
rect 1179 663 1213 799
rect 1363 663 1397 679
rect 719 731 753 747
rect 903 731 937 747
rect 1087 731 1121 747
rect 1271 731 1305 747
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
rect 1811 799 1840 833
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
rect 673 221 707 255
rect 167 289 201 323
rect 351 289 385 323
rect 443 289 477 323
rect 535 289 569 323
rect 627 425 661 459
rect 719 697 753 731
rect 903 697 937 731
rect 1087 697 1121 731
rect 1271 697 1305 731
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
<< metal1 >>
rect 0 -48 1840 -17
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
rect 1811 -17 1840 17
rect 0 17 1840 48
rect 661 215 719 221
rect 661 221 673 224
rect 707 221 719 255
rect 446 224 673 252
rect 446 252 474 283
rect 630 252 673 255
rect 630 255 719 261
rect 630 261 658 419
rect 155 283 213 289
rect 339 283 397 289
rect 431 283 489 289
rect 523 283 581 289
rect 155 289 167 323
rect 201 289 213 292
rect 339 289 351 292
rect 385 289 397 323
rect 431 289 443 323
rect 477 289 489 323
rect 523 289 535 323
rect 569 289 581 323
rect 201 292 351 320
rect 201 320 213 323
rect 339 320 351 323
rect 155 323 213 329
rect 339 323 397 329
rect 431 323 489 329
rect 523 323 581 329
rect 354 329 382 360
rect 538 329 566 360
rect 354 360 566 388
rect 615 419 673 425
rect 615 425 627 459
rect 661 425 673 459
rect 615 459 673 465
rect 707 691 765 695
rect 891 691 949 695
rect 1075 691 1133 695
rect 1259 691 1317 695
rect 0 695 1840 697
rect 0 697 719 731
rect 753 697 903 731
rect 937 697 1087 731
rect 1121 697 1271 731
rect 1305 697 1840 731
rect 0 731 1840 733
rect 707 733 765 737
rect 891 733 949 737
rect 1075 733 1133 737
rect 1259 733 1317 737
rect 0 768 1840 799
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
rect 1811 799 1840 833
rect 0 833 1840 864
<< labels >>
flabel metal1 s 0 -48 1840 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 1840 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 1840 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 1840 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 1878 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 443 425 477 459 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 167 561 201 595 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel locali s 443 289 477 323 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 627 69 661 271 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel locali s 627 477 661 679 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
flabel metal1 s 446 224 474 252 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1840 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
