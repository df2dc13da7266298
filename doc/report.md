# Current-steered flip-flops on SKY130: the comparison report

Made by `make report` (flow/report/bench.py measures, one ngspice session per corner; flow/report/write.py writes this file and the plots in doc/report/); the check `generated_files_equal` holds the committed file equal to a fresh run, and `report_indep` re-measures one figure of each kind with a bench of its own. Every flop is its layout extracted with parasitic capacitance (Magic), the kit's too.

## Verdict

The four dfbbp_1 topologies and the kit's, Q toggling at every edge of a 50 MHz clock, 5 fF on each output; supply current with the bias cell and its reference where the flop has one; CLK->Q the slower of its two edges:

| flop | area um2 | tt_025C_1v80 average uA | p-p uA | CLK->Q ps | ss_100C_1v60 average uA | p-p uA | CLK->Q ps | ff_n40C_1v95 average uA | p-p uA | CLK->Q ps |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 54.4 | 3.28 | 181 | 356 | 2.95 | 117 | 551 | 3.53 | 248 | 245 |
| cs_dfbbp_1 | 287.2 | 98.1 | 68.1 | 2554 | 94.1 | 45.6 | 2981 | 97.9 | 84.6 | 2483 |
| csl_dfbbp_1 | 290.9 | 98.7 | 43.1 | 2934 | 96.2 | 43.2 | 3246 | 100 | 44.2 | 2657 |
| cbl_dfbbp_1 | 225.2 | 80.6 | 26.2 | 2464 | 44.6 | 18.4 | 4181 | 124 | 32.2 | 1621 |
| sky130_fd_sc_hd__dfbbp_1 | 32.5 | 3.16 | 152 | 568 | 2.83 | 93.1 | 921 | 3.40 | 210 | 409 |

- **tt_025C_1v80**: against the static dfbbp_1 the current-steered ones cut the supply current's peak-to-peak 2.7-6.9 times (CS-CMOS 2.7x, CSL 4.2x, CBL 6.9x), at 25-30 times its average current and 6.9-8.2 times its clock-to-Q; the largest hold is cs_dfbbp_1's 1009 ps (D rise) against 71 ps.
- **ss_100C_1v60**: against the static dfbbp_1 the current-steered ones cut the supply current's peak-to-peak 2.6-6.4 times (CS-CMOS 2.6x, CSL 2.7x, CBL 6.4x), at 15-33 times its average current and 5.4-7.6 times its clock-to-Q; the largest hold is cs_dfbbp_1's 944 ps (D rise) against 108 ps.
- **ff_n40C_1v95**: against the static dfbbp_1 the current-steered ones cut the supply current's peak-to-peak 2.9-7.7 times (CS-CMOS 2.9x, CSL 5.6x, CBL 7.7x), at 28-35 times its average current and 6.6-11 times its clock-to-Q; the largest hold is cs_dfbbp_1's 1066 ps (D rise) against 45 ps.
- **Area**: 4.1-5.3 times the static dfbbp_1's (CS-CMOS 5.3x, CSL 5.3x, CBL 4.1x).
- **Behind 10 nH, no decap (the rails' own 1 pF)** (tt_025C_1v80): on-chip VDD bounce static CMOS 32.3 mV, CS-CMOS 3.81 mV, CSL 5.29 mV, CBL 2.64 mV, kit 27.9 mV p-p; every current-steered flop bounces less than static CMOS there.

So, on SKY130 at tt_025C_1v80: a current-steered dfbbp_1 buys 2.7-6.9 times less supply-current ripple than the static one, 6.1-12 times less rail bounce behind 10 nH; it pays with 25-30 times its average current at 50 MHz (a constant current, so the ratio falls as the static flop's clock rises), 6.9-8.2 times its clock-to-Q, 4.1-5.3 times its area, and a hold of up to 1009 ps. The figures below are the measure of each, per corner.

## The flops

| flop | style | size um | area um2 | bias cell |
|---|---:|---:|---:|---:|
| dfbbp_1 | static CMOS | 13.34 x 4.08 | 54.4 | - |
| cs_dfbbp_1 | CS-CMOS | 70.38 x 4.08 | 287.2 | yes |
| csl_dfbbp_1 | CSL | 71.30 x 4.08 | 290.9 | yes |
| cbl_dfbbp_1 | CBL | 55.20 x 4.08 | 225.2 | - |
| sky130_fd_sc_hd__dfbbp_1 | kit (sky130_fd_sc_hd) | 11.96 x 2.72 | 32.5 | - |
| dfrtp_1 | static CMOS | 10.58 x 4.08 | 43.2 | - |
| cs_dfrtp_1 | CS-CMOS | 61.18 x 4.08 | 249.6 | yes |
| csl_dfrtp_1 | CSL | 63.94 x 4.08 | 260.9 | yes |
| cbl_dfrtp_1 | CBL | 50.14 x 4.08 | 204.6 | - |
| dfstp_1 | static CMOS | 11.04 x 4.08 | 45.0 | - |
| cs_dfstp_1 | CS-CMOS | 60.72 x 4.08 | 247.7 | yes |
| csl_dfstp_1 | CSL | 63.94 x 4.08 | 260.9 | yes |
| cbl_dfstp_1 | CBL | 50.14 x 4.08 | 204.6 | - |

## How it was measured

- **Supply**: one ideal source of the corner's VDD on VPWR (and VPB); VGND (VNB) at 0. Its current is the flop's supply current. The CS-CMOS and CSL flops (a gate on VBP) are biased as in a row: an extracted biasmirror_1 on the same source, its IREF pin fed 10.0 uA (its stated reference current) by an ideal source from VDD, so the mirror's and the reference's current are in the flop's. The CBL, static and kit flops have no gate on VBP: VBP, where the cell has the pin, is tied to 0.
- **Stimulus**: ideal inputs, linear edges of 0.1 ns (20-80 %); 5 fF on each output. Delays: input at 50 % of VDD to output at half its high level (the output's own, from the held states).
- **Held states**: every stored value with every CLK and D level, then SET_B, RESET_B and both low; each held 5 us, the static current is the mean over its last 1 us (Gear integration, step ceiling 50 ns: the trapezoidal rule's ringing in a quiet circuit's currents exceeds a static flop's leakage).
- **Setup and hold**, Liberty's naming (the D edge named is the one near the clock edge), by 10 rounds of bisection over +-1.5 times the flop's slowest clock-to-Q: a trial passes when Q makes the transition the capture should give, reaches half its high level at most 1.1 times its clock-to-Q with D settled, and keeps it to the end of the run. *Hold D rise*: Q held 1, D low at the edge, D rising after it; the flop must capture the 0.
- **Toggling**: CLK rises at 1/4 of each period and falls at 3/4; D changes at 9/10, every cycle, so that Q toggles at every rising clock edge. After one settling cycle (behind the package, three ring-down times of its wires), over two cycles: the average supply current, its peak-to-peak (max - min) and the energy per cycle (average x VDD x period).
- **Steps**: transient step ceiling 20 ps for the static and kit flops, 50 ps for the others (their edges are nanoseconds); bisection trials clock-to-Q / 20; package runs 1/100 of the rails' LC period (the wires ring with the rails' capacitance at a quality factor near 100: at 1/20 the bounce came out 35 % high).
- **Corners**: every figure at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; the sweeps and the package runs at the typical corner tt_025C_1v80.

## tt_025C_1v80

Models tt, 25 C, VDD 1.80 V.

### Delays (ps)

| flop | CLK->Q rise | CLK->Q fall | CLK->Q_N rise | CLK->Q_N fall | SET_B->Q rise | SET_B->Q_N fall | RESET_B->Q fall | RESET_B->Q_N rise |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 322 | 356 | 463 | 440 | 428 | 213 | 317 | 424 |
| cs_dfbbp_1 | 2554 | 2007 | 2910 | 3550 | 3149 | 1766 | 2670 | 3591 |
| csl_dfbbp_1 | 2934 | 2003 | 2843 | 2178 | 2495 | 1731 | 2189 | 3020 |
| cbl_dfbbp_1 | 2464 | 1668 | 2423 | 1815 | 1997 | 1345 | 1673 | 2421 |
| sky130_fd_sc_hd__dfbbp_1 | 568 | 464 | 426 | 499 | 377 | 306 | 369 | 330 |
| dfrtp_1 | 307 | 336 | - | - | - | - | 292 | - |
| cs_dfrtp_1 | 2508 | 2016 | - | - | - | - | 2995 | - |
| csl_dfrtp_1 | 2252 | 2059 | - | - | - | - | 2150 | - |
| cbl_dfrtp_1 | 1812 | 1673 | - | - | - | - | 1798 | - |
| dfstp_1 | 314 | 314 | - | - | 301 | - | - | - |
| cs_dfstp_1 | 2470 | 2049 | - | - | 2190 | - | - | - |
| csl_dfstp_1 | 2735 | 2310 | - | - | 2224 | - | - | - |
| cbl_dfstp_1 | 2181 | 1827 | - | - | 1701 | - | - | - |

### Setup and hold (ps)

Bisection to 0.9-10.4 ps (the window over the number of rounds); a negative hold lets D change before the clock edge.

| flop | setup D rise | setup D fall | hold D rise | hold D fall |
|---|---:|---:|---:|---:|
| dfbbp_1 | 12 | 122 | 71 | -19 |
| cs_dfbbp_1 | -832 | 1893 | 1009 | -146 |
| csl_dfbbp_1 | 1470 | 2072 | 0 | -1745 |
| cbl_dfbbp_1 | 1249 | 1704 | 0 | -1393 |
| sky130_fd_sc_hd__dfbbp_1 | 73 | 205 | -60 | -108 |
| dfrtp_1 | -4 | 58 | 65 | -15 |
| cs_dfrtp_1 | -867 | 1646 | 1073 | -125 |
| csl_dfrtp_1 | 1306 | 1953 | 13 | -1319 |
| cbl_dfrtp_1 | 950 | 1874 | 16 | -1211 |
| dfstp_1 | -3 | 39 | 68 | -11 |
| cs_dfstp_1 | -832 | 1614 | 1035 | -101 |
| csl_dfstp_1 | 1378 | 2115 | 32 | -1771 |
| cbl_dfstp_1 | 1157 | 1738 | 51 | -1483 |

### Supply current

Static: the least and the greatest over the held states. Toggling: Q toggles at every edge of a 50 MHz clock.

| flop | static least uA | least state | static greatest uA | greatest state | average uA | p-p uA | energy/cycle fJ |
|---|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 0.000399 | Q=1 CLK=0 D=1 | 0.000590 | SET_B=RESET_B=0 | 3.28 | 181 | 118 |
| cs_dfbbp_1 | 97.9 | Q=1 CLK=1 D=1 | 98.2 | SET_B=0 | 98.1 | 68.1 | 3530 |
| csl_dfbbp_1 | 97.5 | SET_B=0 | 99.0 | Q=1 CLK=1 D=1 | 98.7 | 43.1 | 3553 |
| cbl_dfbbp_1 | 78.9 | SET_B=0 | 80.8 | Q=1 CLK=1 D=1 | 80.6 | 26.2 | 2901 |
| sky130_fd_sc_hd__dfbbp_1 | 0.0000426 | Q=0 CLK=1 D=0 | 0.0000539 | Q=1 CLK=1 D=1 | 3.16 | 152 | 114 |
| dfrtp_1 | 0.000186 | Q=1 CLK=0 D=1 | 0.000489 | Q=0 CLK=0 D=1 | 2.38 | 183 | 85.7 |
| cs_dfrtp_1 | 88.0 | Q=0 CLK=1 D=1 | 88.3 | Q=1 CLK=1 D=0 | 88.3 | 72.0 | 3178 |
| csl_dfrtp_1 | 88.0 | Q=1 CLK=1 D=0 | 89.5 | Q=0 CLK=1 D=0 | 88.8 | 43.2 | 3196 |
| cbl_dfrtp_1 | 69.2 | Q=1 CLK=1 D=0 | 71.2 | Q=0 CLK=1 D=0 | 70.4 | 31.0 | 2535 |
| dfstp_1 | 0.000178 | SET_B=0 | 0.000489 | Q=0 CLK=0 D=1 | 2.54 | 162 | 91.6 |
| cs_dfstp_1 | 88.0 | Q=0 CLK=0 D=1 | 88.6 | SET_B=0 | 88.3 | 70.5 | 3178 |
| csl_dfstp_1 | 87.2 | SET_B=0 | 89.4 | Q=0 CLK=1 D=0 | 88.8 | 77.3 | 3197 |
| cbl_dfstp_1 | 68.3 | SET_B=0 | 71.2 | Q=0 CLK=1 D=0 | 70.4 | 42.8 | 2536 |

### Static current per held state (uA)

Every input held 5 us; Q is the stored value (a dash: the flop has no such state).

| flop | Q=0 CLK=1 D=0 | Q=0 CLK=1 D=1 | Q=0 CLK=0 D=1 | Q=0 CLK=0 D=0 | Q=1 CLK=1 D=1 | Q=1 CLK=1 D=0 | Q=1 CLK=0 D=0 | Q=1 CLK=0 D=1 | RESET_B=0 | SET_B=0 | SET_B=RESET_B=0 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 0.000405 | 0.000402 | 0.000410 | 0.000405 | 0.000403 | 0.000417 | 0.000417 | 0.000399 | 0.000409 | 0.000405 | 0.000590 |
| cs_dfbbp_1 | 97.9 | 97.9 | 97.9 | 97.9 | 97.9 | 97.9 | 97.9 | 97.9 | 97.9 | 98.2 | 98.2 |
| csl_dfbbp_1 | 99.0 | 99.0 | 98.2 | 98.2 | 99.0 | 98.2 | 98.2 | 98.2 | 98.2 | 97.5 | 97.5 |
| cbl_dfbbp_1 | 80.8 | 80.8 | 79.8 | 79.8 | 80.8 | 79.8 | 79.8 | 79.8 | 79.8 | 78.9 | 78.9 |
| sky130_fd_sc_hd__dfbbp_1 | 0.0000426 | 0.0000478 | 0.0000455 | 0.0000507 | 0.0000539 | 0.0000467 | 0.0000476 | 0.0000450 | 0.0000523 | 0.0000513 | 0.0000513 |
| dfrtp_1 | 0.000469 | 0.000466 | 0.000489 | 0.000469 | 0.000190 | 0.000204 | 0.000190 | 0.000186 | 0.000474 | - | - |
| cs_dfrtp_1 | 88.0 | 88.0 | 88.0 | 88.0 | 88.3 | 88.3 | 88.3 | 88.3 | 88.0 | - | - |
| csl_dfrtp_1 | 89.5 | 89.5 | 88.7 | 88.7 | 88.7 | 88.0 | 88.0 | 88.0 | 88.7 | - | - |
| cbl_dfrtp_1 | 71.2 | 71.2 | 70.2 | 70.2 | 70.2 | 69.2 | 69.2 | 69.2 | 70.2 | - | - |
| dfstp_1 | 0.000403 | 0.000400 | 0.000489 | 0.000403 | 0.000257 | 0.000271 | 0.000190 | 0.000253 | - | 0.000178 | - |
| cs_dfstp_1 | 88.1 | 88.1 | 88.0 | 88.1 | 88.3 | 88.3 | 88.3 | 88.3 | - | 88.6 | - |
| csl_dfstp_1 | 89.4 | 89.4 | 88.7 | 88.7 | 88.7 | 88.0 | 88.0 | 88.0 | - | 87.2 | - |
| cbl_dfstp_1 | 71.2 | 71.2 | 70.2 | 70.2 | 70.2 | 69.2 | 69.2 | 69.2 | - | 68.3 | - |

### Output levels (V)

The least high and the greatest low level over the held states; *stated*: the reduced-swing outputs' levels of spec/swings.txt at this corner (high at least, low at most), met or the run fails.

| flop | Q high | Q low | Q_N high | Q_N low | stated |
|---|---:|---:|---:|---:|---:|
| dfbbp_1 | 1.800 | 0.000 | 1.800 | 0.000 | - |
| cs_dfbbp_1 | 1.244 | 0.000 | 1.244 | 0.000 | Q >= 1.15 / <= 0.05, Q_N >= 1.15 / <= 0.05 |
| csl_dfbbp_1 | 1.139 | 0.009 | 1.139 | 0.009 | Q >= 1.1 / <= 0.05, Q_N >= 1.1 / <= 0.05 |
| cbl_dfbbp_1 | 1.142 | 0.009 | 1.142 | 0.009 | Q >= 1.1 / <= 0.05, Q_N >= 1.1 / <= 0.05 |
| sky130_fd_sc_hd__dfbbp_1 | 1.800 | 0.000 | 1.800 | 0.000 | - |
| dfrtp_1 | 1.800 | 0.000 | - | - | - |
| cs_dfrtp_1 | 1.244 | 0.000 | - | - | Q >= 1.15 / <= 0.05 |
| csl_dfrtp_1 | 1.139 | 0.009 | - | - | Q >= 1.1 / <= 0.05 |
| cbl_dfrtp_1 | 1.142 | 0.009 | - | - | Q >= 1.1 / <= 0.05 |
| dfstp_1 | 1.800 | 0.000 | - | - | - |
| cs_dfstp_1 | 1.244 | 0.000 | - | - | Q >= 1.15 / <= 0.05 |
| csl_dfstp_1 | 1.139 | 0.009 | - | - | Q >= 1.1 / <= 0.05 |
| cbl_dfstp_1 | 1.142 | 0.009 | - | - | Q >= 1.1 / <= 0.05 |

### Ripple at equal average current

The papers compare the supply current's peak-to-peak ripple of CMOS and CS-CMOS *at the same average current* (CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. IV): a static flop's average grows with its clock rate while a current-steered flop's is set by its bias, so comparing both at one clock rate compares a small current with a large one. Here each flop's (average, p-p) is measured as its clock rate is swept and, for the biased flops, as the reference current is swept (the CBL flops have no bias input: their load current is set by their pull-up's size). Measured at tt_025C_1v80:

| flop | clock MHz | IREF uA | average uA | p-p uA |
|---|---:|---:|---:|---:|
| dfbbp_1 | 50 | - | 3.28 | 181 |
| dfbbp_1 | 200 | - | 13.1 | 181 |
| dfbbp_1 | 800 | - | 52.7 | 165 |
| cs_dfbbp_1 | 20 | 10.0 | 98.0 | 65.4 |
| cs_dfbbp_1 | 50 | 10.0 | 98.1 | 68.1 |
| cs_dfbbp_1 | 20 | 2.50 | 25.1 | 65.3 |
| cs_dfbbp_1 | 20 | 5.00 | 49.7 | 69.9 |
| cs_dfbbp_1 | 20 | 20.0 | 182 | 59.8 |
| csl_dfbbp_1 | 20 | 10.0 | 98.6 | 43.0 |
| csl_dfbbp_1 | 50 | 10.0 | 98.7 | 43.1 |
| csl_dfbbp_1 | 20 | 2.50 | 25.9 | 40.5 |
| csl_dfbbp_1 | 20 | 5.00 | 50.6 | 40.6 |
| csl_dfbbp_1 | 20 | 20.0 | 191 | 62.0 |
| cbl_dfbbp_1 | 20 | - | 80.4 | 26.2 |
| cbl_dfbbp_1 | 50 | - | 80.6 | 26.2 |
| sky130_fd_sc_hd__dfbbp_1 | 50 | - | 3.16 | 152 |
| sky130_fd_sc_hd__dfbbp_1 | 200 | - | 12.6 | 152 |
| sky130_fd_sc_hd__dfbbp_1 | 800 | - | 50.5 | 149 |

- At 25.1 uA average (cs_dfbbp_1 at IREF 2.50 uA, 20 MHz): cs_dfbbp_1 65.3 uA p-p, dfbbp_1 173 uA p-p (interpolated between its 800 and 200 MHz points): 2.7 x.
- At 25.1 uA average (cs_dfbbp_1 at IREF 2.50 uA, 20 MHz): cs_dfbbp_1 65.3 uA p-p, sky130_fd_sc_hd__dfbbp_1 151 uA p-p (interpolated between its 800 and 200 MHz points): 2.3 x.
- At 25.9 uA average (csl_dfbbp_1 at IREF 2.50 uA, 20 MHz): csl_dfbbp_1 40.5 uA p-p, dfbbp_1 173 uA p-p (interpolated between its 800 and 200 MHz points): 4.3 x.
- At 25.9 uA average (csl_dfbbp_1 at IREF 2.50 uA, 20 MHz): csl_dfbbp_1 40.5 uA p-p, sky130_fd_sc_hd__dfbbp_1 151 uA p-p (interpolated between its 800 and 200 MHz points): 3.7 x.
- cbl_dfbbp_1's least average, 80.4 uA, is outside dfbbp_1's sweep (3.28-52.7 uA): nearest, dfbbp_1 at 800 MHz, 52.7 uA with 165 uA p-p against 26.2 uA p-p.
- cbl_dfbbp_1's least average, 80.4 uA, is outside sky130_fd_sc_hd__dfbbp_1's sweep (3.16-50.5 uA): nearest, sky130_fd_sc_hd__dfbbp_1 at 800 MHz, 50.5 uA with 149 uA p-p against 26.2 uA p-p.

In the plot the reset and set flops (dfrtp_1, dfstp_1) of each style are their one toggling point, in their style's colour.

![p-p against average supply current, tt_025C_1v80](report/ripple_tt_025C_1v80.png)

The supply current itself over two cycles at 50 MHz (Q rises at the first rising clock edge, falls at the second):

![supply current over two clock cycles, tt_025C_1v80](report/supply_tt_025C_1v80.png)

### Supply bounce behind a package

The external supply reaches the chip through a bond wire on VDD and one on ground (each L in series with 0.5 ohm); between the on-chip rails, either only their own capacitance (1 pF: a small block's wells, wiring and idle gates) or a 10 pF decap. L is 10 nH, where the 2005 comparison of CMOS, CSL and CBL found CSL the noisier; the dfbbp_1 flops behind both capacitances, the reset and set flops behind 1 pF. Inputs and loads sit on the on-chip ground. Q toggles at every edge of a 50 MHz clock, from the periodic steady state (three ring-down times of the wires, 2L/R, settle first); peak-to-peak of the on-chip VDD and ground, at tt_025C_1v80. The two are equal: the wires and the rails form one series loop, and the flop's inputs and loads return to the on-chip ground.

### Package bounce (mV)

| flop | L nH | decap pF | VDD p-p mV | VGND p-p mV |
|---|---:|---:|---:|---:|
| dfbbp_1 | 10 | 1 | 32.3 | 32.3 |
| dfbbp_1 | 10 | 10 | 3.39 | 3.39 |
| cs_dfbbp_1 | 10 | 1 | 3.81 | 3.81 |
| cs_dfbbp_1 | 10 | 10 | 0.924 | 0.924 |
| csl_dfbbp_1 | 10 | 1 | 5.29 | 5.29 |
| csl_dfbbp_1 | 10 | 10 | 1.12 | 1.12 |
| cbl_dfbbp_1 | 10 | 1 | 2.64 | 2.64 |
| cbl_dfbbp_1 | 10 | 10 | 0.277 | 0.277 |
| sky130_fd_sc_hd__dfbbp_1 | 10 | 1 | 27.9 | 27.9 |
| sky130_fd_sc_hd__dfbbp_1 | 10 | 10 | 3.29 | 3.29 |
| dfrtp_1 | 10 | 1 | 25.0 | 25.0 |
| cs_dfrtp_1 | 10 | 1 | 4.82 | 4.82 |
| csl_dfrtp_1 | 10 | 1 | 5.33 | 5.33 |
| cbl_dfrtp_1 | 10 | 1 | 2.67 | 2.67 |
| dfstp_1 | 10 | 1 | 28.5 | 28.5 |
| cs_dfstp_1 | 10 | 1 | 5.75 | 5.75 |
| csl_dfstp_1 | 10 | 1 | 5.91 | 5.91 |
| cbl_dfstp_1 | 10 | 1 | 2.60 | 2.60 |

## ss_100C_1v60

Models ss, 100 C, VDD 1.60 V.

### Delays (ps)

| flop | CLK->Q rise | CLK->Q fall | CLK->Q_N rise | CLK->Q_N fall | SET_B->Q rise | SET_B->Q_N fall | RESET_B->Q fall | RESET_B->Q_N rise |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 491 | 551 | 708 | 684 | 669 | 301 | 485 | 639 |
| cs_dfbbp_1 | 2981 | 1745 | 2825 | 4079 | 3790 | 1970 | 2681 | 3796 |
| csl_dfbbp_1 | 3246 | 2195 | 3153 | 2294 | 2751 | 1794 | 2413 | 3359 |
| cbl_dfbbp_1 | 4181 | 2860 | 4091 | 3110 | 3413 | 2334 | 2863 | 4076 |
| sky130_fd_sc_hd__dfbbp_1 | 921 | 759 | 692 | 806 | 605 | 485 | 566 | 500 |
| dfrtp_1 | 466 | 516 | - | - | - | - | 442 | - |
| cs_dfrtp_1 | 2921 | 1752 | - | - | - | - | 2974 | - |
| csl_dfrtp_1 | 2544 | 2252 | - | - | - | - | 2376 | - |
| cbl_dfrtp_1 | 3078 | 2869 | - | - | - | - | 3078 | - |
| dfstp_1 | 478 | 480 | - | - | 451 | - | - | - |
| cs_dfstp_1 | 2873 | 1767 | - | - | 2659 | - | - | - |
| csl_dfstp_1 | 2979 | 2527 | - | - | 2437 | - | - | - |
| cbl_dfstp_1 | 3705 | 3137 | - | - | 2914 | - | - | - |

### Setup and hold (ps)

Bisection to 1.4-12.2 ps (the window over the number of rounds); a negative hold lets D change before the clock edge.

| flop | setup D rise | setup D fall | hold D rise | hold D fall |
|---|---:|---:|---:|---:|
| dfbbp_1 | 39 | 199 | 108 | -17 |
| cs_dfbbp_1 | -681 | 2474 | 944 | -155 |
| csl_dfbbp_1 | 1617 | 2206 | -29 | -1855 |
| cbl_dfbbp_1 | 2119 | 2915 | 12 | -2401 |
| sky130_fd_sc_hd__dfbbp_1 | 132 | 372 | -105 | -175 |
| dfrtp_1 | -2 | 92 | 103 | -9 |
| cs_dfrtp_1 | -702 | 2216 | 1001 | -103 |
| csl_dfrtp_1 | 1513 | 2154 | 0 | -1357 |
| cbl_dfrtp_1 | 1659 | 3048 | 36 | -1767 |
| dfstp_1 | 10 | 52 | 105 | -3 |
| cs_dfstp_1 | -631 | 2138 | 960 | -67 |
| csl_dfstp_1 | 1554 | 2427 | 52 | -1885 |
| cbl_dfstp_1 | 1997 | 3028 | 65 | -2431 |

### Supply current

Static: the least and the greatest over the held states. Toggling: Q toggles at every edge of a 50 MHz clock.

| flop | static least uA | least state | static greatest uA | greatest state | average uA | p-p uA | energy/cycle fJ |
|---|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 0.00279 | Q=1 CLK=0 D=1 | 0.00385 | SET_B=RESET_B=0 | 2.95 | 117 | 94.5 |
| cs_dfbbp_1 | 93.9 | SET_B=RESET_B=0 | 93.9 | Q=1 CLK=0 D=0 | 94.1 | 45.6 | 3011 |
| csl_dfbbp_1 | 94.6 | SET_B=0 | 96.4 | Q=1 CLK=1 D=1 | 96.2 | 43.2 | 3077 |
| cbl_dfbbp_1 | 43.4 | SET_B=0 | 44.7 | Q=1 CLK=1 D=1 | 44.6 | 18.4 | 1428 |
| sky130_fd_sc_hd__dfbbp_1 | 0.0000538 | Q=0 CLK=0 D=0 | 0.0000690 | Q=1 CLK=1 D=1 | 2.83 | 93.1 | 90.4 |
| dfrtp_1 | 0.00140 | Q=1 CLK=0 D=1 | 0.00354 | Q=0 CLK=0 D=1 | 2.15 | 113 | 68.7 |
| cs_dfrtp_1 | 84.6 | Q=0 CLK=1 D=1 | 84.7 | Q=1 CLK=1 D=0 | 84.8 | 48.8 | 2714 |
| csl_dfrtp_1 | 85.4 | Q=1 CLK=1 D=0 | 87.3 | Q=0 CLK=1 D=0 | 86.5 | 42.1 | 2769 |
| cbl_dfrtp_1 | 38.1 | Q=1 CLK=1 D=0 | 39.4 | Q=0 CLK=1 D=0 | 39.0 | 27.3 | 1248 |
| dfstp_1 | 0.00129 | SET_B=0 | 0.00354 | Q=0 CLK=0 D=1 | 2.29 | 102 | 73.3 |
| cs_dfstp_1 | 84.6 | Q=1 CLK=1 D=1 | 84.7 | Q=0 CLK=0 D=0 | 84.8 | 48.0 | 2714 |
| csl_dfstp_1 | 84.5 | SET_B=0 | 87.3 | Q=0 CLK=1 D=0 | 86.6 | 78.4 | 2770 |
| cbl_dfstp_1 | 37.4 | SET_B=0 | 39.4 | Q=0 CLK=1 D=0 | 39.0 | 37.6 | 1249 |

### Static current per held state (uA)

Every input held 5 us; Q is the stored value (a dash: the flop has no such state).

| flop | Q=0 CLK=1 D=0 | Q=0 CLK=1 D=1 | Q=0 CLK=0 D=1 | Q=0 CLK=0 D=0 | Q=1 CLK=1 D=1 | Q=1 CLK=1 D=0 | Q=1 CLK=0 D=0 | Q=1 CLK=0 D=1 | RESET_B=0 | SET_B=0 | SET_B=RESET_B=0 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 0.00280 | 0.00280 | 0.00291 | 0.00280 | 0.00280 | 0.00292 | 0.00293 | 0.00279 | 0.00281 | 0.00281 | 0.00385 |
| cs_dfbbp_1 | 93.9 | 93.9 | 93.9 | 93.9 | 93.9 | 93.9 | 93.9 | 93.9 | 93.9 | 93.9 | 93.9 |
| csl_dfbbp_1 | 96.4 | 96.4 | 95.5 | 95.5 | 96.4 | 95.5 | 95.5 | 95.5 | 95.5 | 94.6 | 94.6 |
| cbl_dfbbp_1 | 44.7 | 44.7 | 44.0 | 44.0 | 44.7 | 44.0 | 44.0 | 44.0 | 44.0 | 43.4 | 43.4 |
| sky130_fd_sc_hd__dfbbp_1 | 0.0000612 | 0.0000585 | 0.0000567 | 0.0000538 | 0.0000690 | 0.0000651 | 0.0000579 | 0.0000602 | 0.0000564 | 0.0000626 | 0.0000651 |
| dfrtp_1 | 0.00331 | 0.00331 | 0.00354 | 0.00331 | 0.00140 | 0.00152 | 0.00140 | 0.00140 | 0.00332 | - | - |
| cs_dfrtp_1 | 84.6 | 84.6 | 84.6 | 84.6 | 84.7 | 84.7 | 84.7 | 84.7 | 84.6 | - | - |
| csl_dfrtp_1 | 87.3 | 87.3 | 86.4 | 86.4 | 86.4 | 85.4 | 85.4 | 85.4 | 86.4 | - | - |
| cbl_dfrtp_1 | 39.4 | 39.4 | 38.8 | 38.8 | 38.8 | 38.1 | 38.1 | 38.1 | 38.8 | - | - |
| dfstp_1 | 0.00279 | 0.00279 | 0.00354 | 0.00279 | 0.00192 | 0.00204 | 0.00140 | 0.00192 | - | 0.00129 | - |
| cs_dfstp_1 | 84.7 | 84.7 | 84.6 | 84.7 | 84.6 | 84.6 | 84.7 | 84.6 | - | 84.6 | - |
| csl_dfstp_1 | 87.3 | 87.3 | 86.4 | 86.4 | 86.4 | 85.5 | 85.4 | 85.5 | - | 84.5 | - |
| cbl_dfstp_1 | 39.4 | 39.4 | 38.8 | 38.8 | 38.8 | 38.1 | 38.1 | 38.1 | - | 37.4 | - |

### Output levels (V)

The least high and the greatest low level over the held states; *stated*: the reduced-swing outputs' levels of spec/swings.txt at this corner (high at least, low at most), met or the run fails.

| flop | Q high | Q low | Q_N high | Q_N low | stated |
|---|---:|---:|---:|---:|---:|
| dfbbp_1 | 1.600 | 0.000 | 1.600 | 0.000 | - |
| cs_dfbbp_1 | 1.381 | 0.000 | 1.381 | 0.000 | Q >= 1.3 / <= 0.05, Q_N >= 1.3 / <= 0.05 |
| csl_dfbbp_1 | 1.243 | 0.010 | 1.243 | 0.010 | Q >= 1.2 / <= 0.05, Q_N >= 1.2 / <= 0.05 |
| cbl_dfbbp_1 | 1.050 | 0.009 | 1.050 | 0.009 | Q >= 1 / <= 0.05, Q_N >= 1 / <= 0.05 |
| sky130_fd_sc_hd__dfbbp_1 | 1.600 | 0.000 | 1.600 | 0.000 | - |
| dfrtp_1 | 1.600 | 0.000 | - | - | - |
| cs_dfrtp_1 | 1.381 | 0.000 | - | - | Q >= 1.3 / <= 0.05 |
| csl_dfrtp_1 | 1.243 | 0.010 | - | - | Q >= 1.2 / <= 0.05 |
| cbl_dfrtp_1 | 1.050 | 0.009 | - | - | Q >= 1 / <= 0.05 |
| dfstp_1 | 1.600 | 0.000 | - | - | - |
| cs_dfstp_1 | 1.381 | 0.000 | - | - | Q >= 1.3 / <= 0.05 |
| csl_dfstp_1 | 1.243 | 0.010 | - | - | Q >= 1.2 / <= 0.05 |
| cbl_dfstp_1 | 1.050 | 0.009 | - | - | Q >= 1 / <= 0.05 |

## ff_n40C_1v95

Models ff, -40 C, VDD 1.95 V.

### Delays (ps)

| flop | CLK->Q rise | CLK->Q fall | CLK->Q_N rise | CLK->Q_N fall | SET_B->Q rise | SET_B->Q_N fall | RESET_B->Q fall | RESET_B->Q_N rise |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 234 | 245 | 326 | 308 | 310 | 160 | 220 | 302 |
| cs_dfbbp_1 | 2253 | 2483 | 3249 | 3169 | 2743 | 1594 | 2834 | 3615 |
| csl_dfbbp_1 | 2657 | 1841 | 2593 | 2048 | 2278 | 1654 | 1994 | 2740 |
| cbl_dfbbp_1 | 1621 | 1097 | 1610 | 1190 | 1315 | 882 | 1100 | 1610 |
| sky130_fd_sc_hd__dfbbp_1 | 409 | 322 | 303 | 353 | 279 | 222 | 266 | 248 |
| dfrtp_1 | 223 | 233 | - | - | - | - | 204 | - |
| cs_dfrtp_1 | 2217 | 2491 | - | - | - | - | 3202 | - |
| csl_dfrtp_1 | 2023 | 1894 | - | - | - | - | 1953 | - |
| cbl_dfrtp_1 | 1196 | 1102 | - | - | - | - | 1180 | - |
| dfstp_1 | 229 | 220 | - | - | 225 | - | - | - |
| cs_dfstp_1 | 2185 | 2559 | - | - | 1856 | - | - | - |
| csl_dfstp_1 | 2511 | 2127 | - | - | 2042 | - | - | - |
| cbl_dfstp_1 | 1435 | 1200 | - | - | 1121 | - | - | - |

### Setup and hold (ps)

Bisection to 0.7-9.5 ps (the window over the number of rounds); a negative hold lets D change before the clock edge.

| flop | setup D rise | setup D fall | hold D rise | hold D fall |
|---|---:|---:|---:|---:|
| dfbbp_1 | 5 | 82 | 45 | -24 |
| cs_dfbbp_1 | -952 | 1475 | 1066 | -143 |
| csl_dfbbp_1 | 1315 | 1930 | 8 | -1650 |
| cbl_dfbbp_1 | 789 | 1135 | 0 | -950 |
| sky130_fd_sc_hd__dfbbp_1 | 49 | 137 | -38 | -85 |
| dfrtp_1 | -3 | 42 | 41 | -21 |
| cs_dfrtp_1 | -971 | 1211 | 1124 | -131 |
| csl_dfrtp_1 | 1132 | 1784 | 18 | -1233 |
| cbl_dfrtp_1 | 610 | 1202 | 4 | -851 |
| dfstp_1 | -3 | 34 | 45 | -17 |
| cs_dfstp_1 | -960 | 1170 | 1095 | -105 |
| csl_dfstp_1 | 1206 | 1920 | 15 | -1677 |
| cbl_dfstp_1 | 727 | 1169 | 29 | -1043 |

### Supply current

Static: the least and the greatest over the held states. Toggling: Q toggles at every edge of a 50 MHz clock.

| flop | static least uA | least state | static greatest uA | greatest state | average uA | p-p uA | energy/cycle fJ |
|---|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 0.000100 | Q=0 CLK=0 D=1 | 0.000145 | SET_B=RESET_B=0 | 3.53 | 248 | 138 |
| cs_dfbbp_1 | 97.8 | Q=0 CLK=1 D=1 | 98.2 | SET_B=0 | 97.9 | 84.6 | 3818 |
| csl_dfbbp_1 | 99.2 | SET_B=0 | 101 | Q=1 CLK=1 D=1 | 100 | 44.2 | 3911 |
| cbl_dfbbp_1 | 122 | SET_B=0 | 125 | Q=1 CLK=1 D=1 | 124 | 32.2 | 4846 |
| sky130_fd_sc_hd__dfbbp_1 | 0.0000559 | SET_B=RESET_B=0 | 0.0000750 | Q=1 CLK=1 D=1 | 3.40 | 210 | 133 |
| dfrtp_1 | 0.0000580 | Q=1 CLK=0 D=1 | 0.000114 | RESET_B=0 | 2.56 | 266 | 100.0 |
| cs_dfrtp_1 | 87.9 | Q=0 CLK=1 D=1 | 88.3 | Q=1 CLK=1 D=0 | 88.2 | 85.2 | 3438 |
| csl_dfrtp_1 | 89.5 | Q=1 CLK=1 D=0 | 90.9 | Q=0 CLK=1 D=0 | 90.2 | 46.0 | 3518 |
| cbl_dfrtp_1 | 107 | Q=1 CLK=1 D=0 | 110 | Q=0 CLK=1 D=0 | 109 | 33.3 | 4237 |
| dfstp_1 | 0.0000596 | SET_B=0 | 0.000109 | Q=0 CLK=0 D=1 | 2.74 | 236 | 107 |
| cs_dfstp_1 | 87.9 | Q=0 CLK=1 D=1 | 88.7 | SET_B=0 | 88.2 | 81.3 | 3438 |
| csl_dfstp_1 | 88.8 | SET_B=0 | 90.8 | Q=0 CLK=1 D=0 | 90.2 | 75.5 | 3518 |
| cbl_dfstp_1 | 106 | SET_B=0 | 110 | Q=0 CLK=1 D=0 | 109 | 51.4 | 4237 |

### Static current per held state (uA)

Every input held 5 us; Q is the stored value (a dash: the flop has no such state).

| flop | Q=0 CLK=1 D=0 | Q=0 CLK=1 D=1 | Q=0 CLK=0 D=1 | Q=0 CLK=0 D=0 | Q=1 CLK=1 D=1 | Q=1 CLK=1 D=0 | Q=1 CLK=0 D=0 | Q=1 CLK=0 D=1 | RESET_B=0 | SET_B=0 | SET_B=RESET_B=0 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| dfbbp_1 | 0.000107 | 0.000103 | 0.000100 | 0.000107 | 0.000105 | 0.000109 | 0.000109 | 0.000101 | 0.000107 | 0.000105 | 0.000145 |
| cs_dfbbp_1 | 97.8 | 97.8 | 97.8 | 97.8 | 97.8 | 97.8 | 97.8 | 97.8 | 97.8 | 98.2 | 98.2 |
| csl_dfbbp_1 | 101 | 101 | 99.9 | 99.9 | 101 | 99.9 | 99.9 | 99.9 | 99.9 | 99.2 | 99.2 |
| cbl_dfbbp_1 | 125 | 125 | 124 | 124 | 125 | 124 | 124 | 124 | 124 | 122 | 122 |
| sky130_fd_sc_hd__dfbbp_1 | 0.0000640 | 0.0000736 | 0.0000663 | 0.0000657 | 0.0000750 | 0.0000637 | 0.0000679 | 0.0000648 | 0.0000695 | 0.0000644 | 0.0000559 |
| dfrtp_1 | 0.000112 | 0.000108 | 0.000109 | 0.000112 | 0.0000619 | 0.0000662 | 0.0000619 | 0.0000580 | 0.000114 | - | - |
| cs_dfrtp_1 | 87.9 | 87.9 | 87.9 | 87.9 | 88.3 | 88.3 | 88.3 | 88.3 | 87.9 | - | - |
| csl_dfrtp_1 | 90.9 | 90.9 | 90.2 | 90.2 | 90.1 | 89.5 | 89.5 | 89.5 | 90.2 | - | - |
| cbl_dfrtp_1 | 110 | 110 | 109 | 109 | 109 | 107 | 107 | 107 | 109 | - | - |
| dfstp_1 | 0.000105 | 0.000101 | 0.000109 | 0.000105 | 0.0000688 | 0.0000731 | 0.0000619 | 0.0000649 | - | 0.0000596 | - |
| cs_dfstp_1 | 87.9 | 87.9 | 87.9 | 87.9 | 88.3 | 88.3 | 88.3 | 88.3 | - | 88.7 | - |
| csl_dfstp_1 | 90.8 | 90.8 | 90.2 | 90.1 | 90.2 | 89.5 | 89.5 | 89.5 | - | 88.8 | - |
| cbl_dfstp_1 | 110 | 110 | 109 | 109 | 109 | 107 | 107 | 107 | - | 106 | - |

### Output levels (V)

The least high and the greatest low level over the held states; *stated*: the reduced-swing outputs' levels of spec/swings.txt at this corner (high at least, low at most), met or the run fails.

| flop | Q high | Q low | Q_N high | Q_N low | stated |
|---|---:|---:|---:|---:|---:|
| dfbbp_1 | 1.950 | 0.000 | 1.950 | 0.000 | - |
| cs_dfbbp_1 | 1.128 | 0.000 | 1.128 | 0.000 | - |
| csl_dfbbp_1 | 1.058 | 0.008 | 1.058 | 0.008 | - |
| cbl_dfbbp_1 | 1.178 | 0.009 | 1.178 | 0.009 | - |
| sky130_fd_sc_hd__dfbbp_1 | 1.950 | 0.000 | 1.950 | 0.000 | - |
| dfrtp_1 | 1.950 | 0.000 | - | - | - |
| cs_dfrtp_1 | 1.128 | 0.000 | - | - | - |
| csl_dfrtp_1 | 1.058 | 0.008 | - | - | - |
| cbl_dfrtp_1 | 1.178 | 0.009 | - | - | - |
| dfstp_1 | 1.950 | 0.000 | - | - | - |
| cs_dfstp_1 | 1.128 | 0.000 | - | - | - |
| csl_dfstp_1 | 1.058 | 0.008 | - | - | - |
| cbl_dfstp_1 | 1.178 | 0.009 | - | - | - |

## The papers' claims beside SKY130

Their figures are for 180 nm (and 90 and 45 nm) gates or ring oscillators, context only; what is compared is the claim, with this report's tt_025C_1v80 figures of the dfbbp_1 flops.

| claim (source) | there | here | holds here? |
|---|---|---|---|
| CSL and CBL draw a constant current and at least 10 times the power of CMOS (CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. I) | - | CSL 30x, CBL 25x the static flop's average at 50 MHz | yes, at these clock rates |
| CS-CMOS uses less power than CSL and CBL (Sec. IV, Table II: 104.9 / 125.1 / 482.8 at 180 nm) | CS-CMOS < CSL < CBL | CBL 80.6 uA < CS-CMOS 98.1 uA < CSL 98.7 uA | no: each family's current is its bias per gate times its gates; here CBL's pull-ups carry less than the 10.0 uA of the biased gates |
| The low-noise families switch faster than CMOS (Sec. IV, Table III) | CS-CMOS 10 ns, CMOS 20.01 ns (180 nm) | CLK->Q static 356 ps; CS-CMOS 2554 ps, CSL 2934 ps, CBL 2464 ps | no: a current-steered gate's rising edge is its bias current charging the load (about C x swing / IB), far slower than a static gate's pull-up |
| Delay order CMOS < CS-CMOS < CSL < CBL (Design of Ring Oscillator Using CS-CMOS for Mixed Signal SoCs, Table 1: 0.18 / 4.2 / 8.8 / 27.3 ns) | as stated | static CMOS < CBL < CS-CMOS < CSL | no: CMOS is the fastest, but CBL comes before CS-CMOS and CSL; each current-steered flop's delay is its gates' C x swing / I, and the three families here share one bias current per gate, not the paper's sizes |
| CSL's current spikes are up to two orders of magnitude smaller than static CMOS's (Sec. II-A) | 100x | static 181 uA p-p, CSL 43.1 uA (4.2x); least: CBL 26.2 uA | smaller, but not by 100x: the flop's bias and the charge its output and internal nodes draw through the current sources' drain capacitance leave tens of microamperes |
| At equal average current, CS-CMOS has less supply-current ripple than CMOS (Sec. IV, Fig. 8) | - | see *Ripple at equal average current* | see there |
| Output noise density at 1 MHz: CS-CMOS 1.812f, CSL 1.909f, CMOS 43.768a V^2/Hz (Sec. IV, Table IV, 180 nm) | CMOS lowest | not measured: this report measures the supply current and the rails, not a gate's output noise density | - |
| Phase noise of ring oscillators at 1 MHz offset: CS-CMOS -97.54, CSL -90.47, CBL -65.81, CMOS -64.08 dBc/Hz (Design of Ring Oscillator Using CS-CMOS for Mixed Signal SoCs, Table 1) | CS-CMOS best | not measured: no ring oscillator here | - |
| With about 10 nH in the supply path CSL is noisier than CMOS (the 2005 measurement comparison of CMOS, CSL and CBL substrate noise, cited by Design of Ring Oscillator Using CS-CMOS for Mixed Signal SoCs) | CSL noisier | 10 nH, no decap (1 pF rails): static 32.3 mV, CSL 5.29 mV VDD p-p | no, not in this bench (one flop on the wire; the comparison measured substrate noise of whole circuits) |

## Where a topology misses its design intent

Each cause was found, and each fix tried where it says so, with the benches of study/flops/causes.md (its scripts, run at b083530 on the extracted netlists at tt_025C_1v80); the figures quoted from there carry *(study)*, the others are this report's.

- **CS-CMOS: the supply current is not constant.** cs_dfbbp_1 draws 98.1 uA on average with 68.1 uA peak-to-peak at 50 MHz. Its bias part is constant (78.1 uA held with Q high and with Q low *(study)*); the rest are displacement currents about 0.1 ns after each input edge into capacitance to VPWR: the pfets' n-well junctions and gate-to-well capacitance (-18..26 uA of the spike) and the extracted wiring to VPWR (-9..14 uA) *(study)*. CS-CMOS steers the bias current (CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. III) but says nothing of charge on capacitance to the supply; a CS gate's falling edges are fast (nfet pull-downs, not limited by IB), and the 0.1 ns full-swing inputs bring their own charge. With every M5 an ideal 10 uA source the spikes stay (72..139 uA); with 1 ns input edges the peak-to-peak falls from 75 to 24 uA *(study, 20 MHz)*. VBP's kick-back through M5 is a smaller share (the M5 sum moves 8.8 uA p-p, 1.9 with an ideal VBP *(study)*). Fix, not built: the signal pfets' wells off the measured VPWR (a well pin on a quiet supply, or wells on each gate's X), wiring away from the rail, local decoupling, VBP decoupled at the mirror.
- **CS-CMOS: Vx differs between the output states.** The output's high level is Vx with the output high (1.244 V here); with the output low Vx is 1.447..1.454 V, +0.206 V *(study, reset state)*. Two different diodes set it: M3, a pfet, with the output low; M4, an nfet, with it high. The sizing matched them at the slow corner (+0.003 V); they part at every other condition (+0.363 V at ff) *(study)*. No re-sizing holds across corners; a pfet of M3's size gated by the gate's input, in place of M4, makes Vx equal within 1 mV at tt, ss, ff, sf and fs *(study: the four inverters, DC only)*.
- **CS-CMOS: Q_N answers RESET_B late**: 3591 ps against 2554 ps from CLK to a rising Q. Two IB-limited rises and a slow fall in series: SFB rises at IB and through the open transmission gate charges S1 as well, S2 falls as S1 ramps through its threshold, then Q_N rises at IB. Three times the M5 width on SFB and Q_N: 1.94 ns instead of 3.94 ns *(study, CLK low)*, at 20 uA more per gate.
- **CS-CMOS: a rising D is captured late**: hold D rise 1009 ps and setup D rise -832 ps. The master's input transmission gate closes through its pfet, gated by CLKI, a CS inverter whose rise is limited by IB: 0.92 ns after the clock edge CLKI is at 0.42 V and the pfet still passes a full-swing D *(study)*. A D at a CS gate's high level (1.244 V) is captured only up to 0.14 ns, and with that pfet gated by CLK instead the limit is -0.13 ns *(study; setup and clock-to-Q not re-checked)*.
- **CSL and CBL: the supply current is not constant either** (43.1 and 26.2 uA peak-to-peak). The same displacement currents (CSL's CLK pin has 1.13 fF to VPWR: 20 uA at its edges *(study)*); CSL's 4 um loads kick VBP through their gate-drain capacitance (load sum 74.6..87.0 uA, 77.9..79.8 with an ideal VBP *(study)*); CBL's pseudo-NMOS loads work in triode, about 9.3 uA with their output high and 11.3 uA with it low, so the sum moves while an edge's outputs overlap *(study)*. Fix, not built: a cascode or VBP decoupling for CSL; a CBL load that stays in saturation at its high level.
