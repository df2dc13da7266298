## CSL

### (a) inverter chain (IN=0 and IN=VDD; levels of stages 3/4, family-driven)

| corner | VOL (V) | VOH (V) | chain alternates | Y1..Y5 (IN=0) |
|---|---|---|---|---|
| tt | 0.008 | 1.134 | yes | 1.134 0.008 1.134 0.008 1.134 |
| ss | 0.009 | 1.237 | yes | 1.237 0.009 1.237 0.009 1.237 |
| ff | 0.007 | 1.055 | yes | 1.055 0.007 1.055 0.007 1.055 |

### (a) thresholds (DC sweep of each input, others at VOH; worst input) and margins

| gate | corner | VOL (V) | VOH (V) | VIL (V) | VM (V) | VIH (V) | NML=VIL-VOL | NMH=VOH-VIH | next inv OK |
|---|---|---|---|---|---|---|---|---|---|
| inv | tt | 0.008 | 1.134 | 0.608 | 0.720 | 0.798 | 0.600 | 0.336 | yes |
| inv | ss | 0.009 | 1.237 | 0.576 | 0.714 | 0.790 | 0.567 | 0.447 | yes |
| inv | ff | 0.007 | 1.055 | 0.632 | 0.724 | 0.804 | 0.625 | 0.251 | yes |
| nand2 | tt | 0.011 | 1.134 | 0.586 | 0.700-0.714 | 0.774 | 0.575 | 0.360 | yes |
| nand2 | ss | 0.012 | 1.237 | 0.548 | 0.688-0.694 | 0.762 | 0.536 | 0.475 | yes |
| nand2 | ff | 0.010 | 1.055 | 0.614 | 0.706-0.728 | 0.784 | 0.604 | 0.271 | yes |
| nand3 | tt | 0.012 | 1.134 | 0.570 | 0.686-0.698 | 0.758 | 0.558 | 0.376 | yes |
| nand3 | ss | 0.012 | 1.237 | 0.536 | 0.676-0.682 | 0.742 | 0.524 | 0.495 | yes |
| nand3 | ff | 0.010 | 1.055 | 0.586 | 0.678-0.702 | 0.766 | 0.576 | 0.289 | yes |

### (b) supply current per gate (uA), static

| gate | corner | I (Y high) | I (Y low) | ratio high/low |
|---|---|---|---|---|
| inv | tt | 9.37 | 10.27 | 0.913 |
| inv | ss | 8.98 | 10.03 | 0.895 |
| inv | ff | 9.58 | 10.46 | 0.916 |
| nand2 | tt | 9.37-9.37 | 10.26 | 0.913 |
| nand2 | ss | 8.98-8.98 | 10.03 | 0.896 |
| nand2 | ff | 9.58-9.58 | 10.46 | 0.916 |
| nand3 | tt | 9.37-9.37 | 10.26 | 0.913 |
| nand3 | ss | 8.98-8.98 | 10.03 | 0.896 |
| nand3 | ff | 9.58-9.58 | 10.46 | 0.916 |

### (c) inverter driving a copy of itself (I3 of a 6-stage chain), transient

| corner | th (V) | tpHL (ps) | tpLH (ps) | tr 10-90 (ps) | tf 90-10 (ps) | I3 min..max (uA) | I(6 gates) min..max (uA) | same, 200 fF VBP-VPWR decap (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.571 | 247 | 305 | 776 | 170 | 9.3..11.3 | 57.4..72.9 | 58.1..64.6 |
| ss | 0.623 | 229 | 370 | 948 | 188 | 8.9..10.7 | 55.7..69.7 | 56.2..62.1 |
| ff | 0.531 | 255 | 258 | 662 | 156 | 9.5..11.9 | 58.4..77.0 | 59.1..66.9 |

### (d) static CMOS inverter (n 0.65/0.15, p 1.00/0.15) and csl2cmos_1 driven by this family

| corner | family level at A (V) | CMOS inv out (V) | CMOS inv I (uA) | csl2cmos_1 out (V) | csl2cmos_1 I (uA) | CMOS inv VIL/VM/VIH (V) | restorer delay r/f (ps) |
|---|---|---|---|---|---|---|---|
| tt | high 1.134 | 0.012 | 3.97 | 1.800 | 10.27 | 0.730/0.862/0.974 | 286/407 |
| tt | low 0.004 | 1.800 | 0.00 | 0.000 | 0.00 | 0.730/0.862/0.974 | 286/407 |
| ss | high 1.237 | 0.001 | 0.19 | 1.600 | 10.03 | 0.706/0.812/0.906 | 268/433 |
| ss | low 0.006 | 1.600 | 0.00 | 0.000 | 0.00 | 0.706/0.812/0.906 | 268/433 |
| ff | high 1.055 | 0.062 | 21.73 | 1.950 | 10.46 | 0.728/0.888/1.022 | 294/378 |
| ff | low 0.003 | 1.950 | 0.00 | 0.000 | 0.00 | 0.728/0.888/1.022 | 294/378 |

### 6-NAND3 edge-triggered D flop with SET_B/RESET_B (all gates of this family)

| corner | D/RESET_B/SET_B sequence correct | Q samples (V) | clk->Q fall / rise (ps) |
|---|---|---|---|
| tt | yes | 1.14 0.01 1.13 0.01 1.13 0.01 1.09 | 1951 / 1463 |
| ss | yes | 1.24 0.01 1.23 0.01 1.23 0.01 1.14 | 2050 / 1612 |
| ff | yes | 1.06 0.01 1.05 0.01 1.05 0.01 1.03 | 1817 / 1325 |

## CBL

### (a) inverter chain (IN=0 and IN=VDD; levels of stages 3/4, family-driven)

| corner | VOL (V) | VOH (V) | chain alternates | Y1..Y5 (IN=0) |
|---|---|---|---|---|
| tt | 0.008 | 1.142 | yes | 1.142 0.008 1.142 0.008 1.142 |
| ss | 0.008 | 1.050 | yes | 1.050 0.008 1.050 0.008 1.050 |
| ff | 0.008 | 1.178 | yes | 1.178 0.008 1.178 0.008 1.178 |

### (a) thresholds (DC sweep of each input, others at VOH; worst input) and margins

| gate | corner | VOL (V) | VOH (V) | VIL (V) | VM (V) | VIH (V) | NML=VIL-VOL | NMH=VOH-VIH | next inv OK |
|---|---|---|---|---|---|---|---|---|---|
| inv | tt | 0.008 | 1.142 | 0.614 | 0.724 | 0.802 | 0.606 | 0.340 | yes |
| inv | ss | 0.008 | 1.050 | 0.574 | 0.680 | 0.752 | 0.566 | 0.298 | yes |
| inv | ff | 0.008 | 1.178 | 0.640 | 0.748 | 0.830 | 0.632 | 0.348 | yes |
| nand2 | tt | 0.011 | 1.142 | 0.590 | 0.704-0.718 | 0.776 | 0.579 | 0.366 | yes |
| nand2 | ss | 0.010 | 1.050 | 0.548 | 0.656-0.670 | 0.726 | 0.538 | 0.324 | yes |
| nand2 | ff | 0.011 | 1.178 | 0.622 | 0.730-0.746 | 0.808 | 0.611 | 0.370 | yes |
| nand3 | tt | 0.012 | 1.142 | 0.574 | 0.688-0.702 | 0.760 | 0.562 | 0.382 | yes |
| nand3 | ss | 0.011 | 1.050 | 0.534 | 0.646-0.656 | 0.708 | 0.523 | 0.342 | yes |
| nand3 | ff | 0.011 | 1.178 | 0.592 | 0.700-0.716 | 0.788 | 0.581 | 0.390 | yes |

### (b) supply current per gate (uA), static

| gate | corner | I (Y high) | I (Y low) | ratio high/low |
|---|---|---|---|---|
| inv | tt | 9.61 | 10.59 | 0.908 |
| inv | ss | 5.26 | 5.91 | 0.889 |
| inv | ff | 15.04 | 16.12 | 0.933 |
| nand2 | tt | 9.61-9.61 | 10.59 | 0.908 |
| nand2 | ss | 5.26-5.26 | 5.91 | 0.889 |
| nand2 | ff | 15.04-15.04 | 16.12 | 0.933 |
| nand3 | tt | 9.61-9.61 | 10.59 | 0.908 |
| nand3 | ss | 5.26-5.26 | 5.91 | 0.889 |
| nand3 | ff | 15.04-15.04 | 16.12 | 0.933 |

### (c) inverter driving a copy of itself (I3 of a 6-stage chain), transient

| corner | th (V) | tpHL (ps) | tpLH (ps) | tr 10-90 (ps) | tf 90-10 (ps) | I3 min..max (uA) | I(6 gates) min..max (uA) | same, 200 fF VBP-VPWR decap (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.575 | 210 | 264 | 654 | 146 | 9.5..10.6 | 58.9..62.3 | 58.9..62.3 |
| ss | 0.529 | 366 | 439 | 1069 | 248 | 5.2..5.9 | 31.4..34.6 | 31.4..34.6 |
| ff | 0.593 | 141 | 175 | 439 | 98 | 14.9..16.1 | 92.5..95.2 | 92.5..95.2 |

### (d) static CMOS inverter (n 0.65/0.15, p 1.00/0.15) and csl2cmos_1 driven by this family

| corner | family level at A (V) | CMOS inv out (V) | CMOS inv I (uA) | csl2cmos_1 out (V) | csl2cmos_1 I (uA) | CMOS inv VIL/VM/VIH (V) | restorer delay r/f (ps) |
|---|---|---|---|---|---|---|---|
| tt | high 1.142 | 0.011 | 3.67 | 1.800 | 10.27 | 0.730/0.862/0.974 | 266/425 |
| tt | low 0.004 | 1.800 | 0.00 | 0.000 | 0.00 | 0.730/0.862/0.974 | 266/425 |
| ss | high 1.050 | 0.009 | 1.73 | 1.600 | 10.03 | 0.706/0.812/0.906 | 474/402 |
| ss | low 0.004 | 1.600 | 0.00 | 0.000 | 0.00 | 0.706/0.812/0.906 | 474/402 |
| ff | high 1.178 | 0.021 | 11.03 | 1.950 | 10.46 | 0.728/0.888/1.022 | 181/419 |
| ff | low 0.004 | 1.950 | 0.00 | 0.000 | 0.00 | 0.728/0.888/1.022 | 181/419 |

### 6-NAND3 edge-triggered D flop with SET_B/RESET_B (all gates of this family)

| corner | D/RESET_B/SET_B sequence correct | Q samples (V) | clk->Q fall / rise (ps) |
|---|---|---|---|
| tt | yes | 1.14 0.01 1.14 0.01 1.14 0.01 1.11 | 1782 / 1348 |
| ss | yes | 1.05 0.01 1.04 0.01 1.05 0.01 0.95 | 3057 / 2240 |
| ff | yes | 1.18 0.01 1.18 0.01 1.18 0.01 1.17 | 1167 / 896 |

## static CMOS reference (same 6-stage chain, cmos_inv_1)

| corner | tpHL (ps) | tpLH (ps) | I3 min..max (uA) |
|---|---|---|---|
| tt | 21 | 24 | -68.5..158.6 |
| ss | 32 | 33 | -45.4..105.1 |
| ff | 15 | 21 | -81.1..193.8 |
