magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 1142 854
<< pwell >>
rect 0 0 1104 312
<< scnmos >>
rect 126 72 426 156
rect 491 72 521 156
rect 859 72 889 272
rect 951 72 981 272
<< scpmos >>
rect 491 592 521 676
rect 580 592 800 676
<< ndiff >>
rect 67 72 126 85
rect 426 72 491 85
rect 521 72 577 85
rect 803 72 859 85
rect 889 72 951 85
rect 981 72 1037 85
rect 67 85 75 119
rect 109 85 126 119
rect 426 85 443 119
rect 477 85 491 119
rect 521 85 535 119
rect 569 85 577 119
rect 803 85 811 119
rect 845 85 859 119
rect 889 85 903 119
rect 937 85 951 119
rect 981 85 995 119
rect 1029 85 1037 119
rect 67 119 126 156
rect 426 119 491 156
rect 521 119 577 156
rect 803 119 859 153
rect 889 119 951 153
rect 981 119 1037 153
rect 803 153 811 187
rect 845 153 859 187
rect 889 153 903 187
rect 937 153 951 187
rect 981 153 995 187
rect 1029 153 1037 187
rect 803 187 859 221
rect 889 187 951 221
rect 981 187 1037 221
rect 803 221 811 255
rect 845 221 859 255
rect 889 221 903 255
rect 937 221 951 255
rect 981 221 995 255
rect 1029 221 1037 255
rect 803 255 859 272
rect 889 255 951 272
rect 981 255 1037 272
<< pdiff >>
rect 435 592 491 629
rect 521 592 580 629
rect 800 592 853 629
rect 435 629 443 663
rect 477 629 491 663
rect 521 629 535 663
rect 569 629 580 663
rect 800 629 811 663
rect 845 629 853 663
rect 435 663 491 676
rect 521 663 580 676
rect 800 663 853 676
<< poly >>
rect 126 46 426 72
rect 491 46 521 72
rect 859 46 889 72
rect 951 46 981 72
rect 126 156 426 221
rect 491 156 521 205
rect 479 205 533 221
rect 126 221 259 255
rect 293 221 426 255
rect 479 221 489 255
rect 523 221 533 255
rect 126 255 426 271
rect 479 255 533 271
rect 491 271 521 592
rect 859 272 889 477
rect 951 272 981 341
rect 939 341 993 357
rect 939 357 949 391
rect 983 357 993 391
rect 939 391 993 407
rect 580 409 800 425
rect 580 425 673 459
rect 707 425 800 459
rect 580 459 800 592
rect 847 477 901 493
rect 847 493 857 527
rect 891 493 901 527
rect 847 527 901 543
rect 491 676 521 702
rect 580 676 800 702
<< ndiffc >>
rect 75 85 109 119
rect 443 85 477 119
rect 535 85 569 119
rect 811 85 845 119
rect 903 85 937 119
rect 995 85 1029 119
rect 811 153 845 187
rect 903 153 937 187
rect 995 153 1029 187
rect 811 221 845 255
rect 903 221 937 255
rect 995 221 1029 255
<< pdiffc >>
rect 443 629 477 663
rect 535 629 569 663
rect 811 629 845 663
<< polycont >>
rect 259 221 293 255
rect 489 221 523 255
rect 949 357 983 391
rect 673 425 707 459
rect 857 493 891 527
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
rect 1075 -17 1104 17
rect 443 17 477 85
rect 811 17 845 85
rect 995 17 1029 85
rect 75 69 109 85
rect 535 69 569 85
rect 903 69 937 85
rect 109 85 293 119
rect 569 85 661 119
rect 75 119 109 135
rect 259 119 293 221
rect 443 119 477 135
rect 535 119 569 135
rect 627 119 661 425
rect 811 119 845 153
rect 903 119 937 153
rect 995 119 1029 153
rect 811 187 845 221
rect 903 187 937 221
rect 995 187 1029 221
rect 243 221 259 255
rect 293 221 431 255
rect 473 221 489 255
rect 523 221 539 255
rect 397 255 431 289
rect 489 255 523 493
rect 811 255 845 271
rect 903 255 937 289
rect 995 255 1029 271
rect 933 357 949 391
rect 983 357 999 391
rect 949 391 983 493
rect 627 425 673 459
rect 707 425 723 459
rect 443 493 523 527
rect 841 493 857 527
rect 891 493 983 527
rect 443 527 477 629
rect 811 595 845 629
rect 535 613 569 629
rect 443 663 477 679
rect 535 663 569 799
rect 811 663 845 679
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
rect 1075 799 1104 833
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
rect 397 289 431 323
rect 903 289 937 323
rect 811 561 845 595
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
<< metal1 >>
rect 0 -48 1104 -17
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
rect 1075 -17 1104 17
rect 0 17 1104 48
rect 385 283 443 289
rect 891 283 949 289
rect 385 289 397 323
rect 431 289 443 292
rect 891 289 903 292
rect 937 289 949 323
rect 431 292 903 320
rect 431 320 443 323
rect 814 320 842 555
rect 891 320 903 323
rect 385 323 443 329
rect 891 323 949 329
rect 799 555 857 561
rect 799 561 811 595
rect 845 561 857 595
rect 799 595 857 601
rect 0 695 1104 733
rect 0 768 1104 799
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
rect 1075 799 1104 833
rect 0 833 1104 864
<< labels >>
flabel metal1 s 0 -48 1104 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 1104 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel metal1 s 0 695 1104 733 0 FreeSans 200 0 0 0 VBP
port 3 nsew signal input abutment
flabel pwell s 0 0 1104 312 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s -38 380 1142 854 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 903 493 937 527 0 FreeSans 200 0 0 0 A
port 6 nsew signal input
flabel locali s 121 85 155 119 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 903 69 937 271 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 811 613 845 679 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel metal1 s 400 292 428 320 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 816
string LEFclass CORE
string LEFsite unitsh12t
string LEFsymmetry X Y
<< end >>
