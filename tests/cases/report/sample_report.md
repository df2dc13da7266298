# Sample report (fixture of tests/checks/report_indep.py)

The format of doc/report.md. The figures at tt_025C_1v80 are the values the bench of
tests/checks/report_indep.py measured; `-` where that bench measures nothing. The other corners'
tables hold no figures: they are there so that a parser reading the wrong section fails.

## tt_025C_1v80

### Delays (ps)

| flop | CLK->Q rise | CLK->Q fall | CLK->Q_N rise | CLK->Q_N fall | SET_B->Q rise | SET_B->Q_N fall | RESET_B->Q fall | RESET_B->Q_N rise |
|---|---|---|---|---|---|---|---|---|
| dfbbp_1 | - | - | - | - | - | - | - | - |
| cs_dfbbp_1 | - | - | - | - | - | - | - | - |
| csl_dfbbp_1 | 2930.4 | 2000.5 | - | - | - | - | - | - |
| cbl_dfbbp_1 | - | - | - | - | - | - | - | - |
| dfrtp_1 | - | - | - | - | - | - | - | - |
| cs_dfrtp_1 | - | - | - | - | - | - | - | - |
| csl_dfrtp_1 | - | - | - | - | - | - | - | - |
| cbl_dfrtp_1 | - | - | - | - | - | - | - | - |
| dfstp_1 | - | - | - | - | - | - | - | - |
| cs_dfstp_1 | - | - | - | - | - | - | - | - |
| csl_dfstp_1 | - | - | - | - | - | - | - | - |
| cbl_dfstp_1 | - | - | - | - | - | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | - | - | - | - | - | - | - | - |

### Setup and hold (ps)

| flop | setup D rise | setup D fall | hold D rise | hold D fall |
|---|---|---|---|---|
| dfbbp_1 | - | - | - | - |
| cs_dfbbp_1 | - | 1875.0 | 1009.8 | - |
| csl_dfbbp_1 | - | - | - | - |
| cbl_dfbbp_1 | - | - | - | - |
| dfrtp_1 | - | - | - | - |
| cs_dfrtp_1 | - | - | - | - |
| csl_dfrtp_1 | - | - | - | - |
| cbl_dfrtp_1 | - | - | - | - |
| dfstp_1 | - | - | - | - |
| cs_dfstp_1 | - | - | - | - |
| csl_dfstp_1 | - | - | - | - |
| cbl_dfstp_1 | - | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | - | - | - | - |

### Supply current

| flop | static least uA | least state | static greatest uA | greatest state | average uA | p-p uA | energy/cycle fJ |
|---|---|---|---|---|---|---|---|
| dfbbp_1 | - | - | - | - | - | - | - |
| cs_dfbbp_1 | - | - | - | - | - | - | - |
| csl_dfbbp_1 | - | - | - | - | - | - | - |
| cbl_dfbbp_1 | - | - | - | - | 80.43 | 25.79 | 7238 |
| dfrtp_1 | 0.000186 | Q=1 CLK=0 D=1 | 0.000489 | Q=0 CLK=0 D=1 | - | - | - |
| cs_dfrtp_1 | - | - | - | - | - | - | - |
| csl_dfrtp_1 | - | - | - | - | - | - | - |
| cbl_dfrtp_1 | - | - | - | - | - | - | - |
| dfstp_1 | - | - | - | - | - | - | - |
| cs_dfstp_1 | - | - | - | - | - | - | - |
| csl_dfstp_1 | - | - | - | - | - | - | - |
| cbl_dfstp_1 | - | - | - | - | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | - | - | - | - | - | - | - |

### Package bounce (mV)

| flop | L nH | decap pF | VDD p-p mV | VGND p-p mV |
|---|---|---|---|---|
| dfbbp_1 | 1 | 0 | - | - |
| dfbbp_1 | 1 | 10 | - | - |
| dfbbp_1 | 10 | 0 | 54.79 | - |
| dfbbp_1 | 10 | 10 | - | - |
| cs_dfbbp_1 | 1 | 0 | - | - |
| cs_dfbbp_1 | 1 | 10 | - | - |
| cs_dfbbp_1 | 10 | 0 | - | - |
| cs_dfbbp_1 | 10 | 10 | - | - |
| csl_dfbbp_1 | 1 | 0 | - | - |
| csl_dfbbp_1 | 1 | 10 | - | - |
| csl_dfbbp_1 | 10 | 0 | - | - |
| csl_dfbbp_1 | 10 | 10 | - | - |
| cbl_dfbbp_1 | 1 | 0 | - | - |
| cbl_dfbbp_1 | 1 | 10 | - | - |
| cbl_dfbbp_1 | 10 | 0 | - | - |
| cbl_dfbbp_1 | 10 | 10 | - | - |
| dfrtp_1 | 1 | 0 | - | - |
| dfrtp_1 | 1 | 10 | - | - |
| dfrtp_1 | 10 | 0 | - | - |
| dfrtp_1 | 10 | 10 | - | - |
| cs_dfrtp_1 | 1 | 0 | - | - |
| cs_dfrtp_1 | 1 | 10 | - | - |
| cs_dfrtp_1 | 10 | 0 | - | - |
| cs_dfrtp_1 | 10 | 10 | - | - |
| csl_dfrtp_1 | 1 | 0 | - | - |
| csl_dfrtp_1 | 1 | 10 | - | - |
| csl_dfrtp_1 | 10 | 0 | - | - |
| csl_dfrtp_1 | 10 | 10 | - | - |
| cbl_dfrtp_1 | 1 | 0 | - | - |
| cbl_dfrtp_1 | 1 | 10 | - | - |
| cbl_dfrtp_1 | 10 | 0 | - | - |
| cbl_dfrtp_1 | 10 | 10 | - | - |
| dfstp_1 | 1 | 0 | - | - |
| dfstp_1 | 1 | 10 | - | - |
| dfstp_1 | 10 | 0 | - | - |
| dfstp_1 | 10 | 10 | - | - |
| cs_dfstp_1 | 1 | 0 | - | - |
| cs_dfstp_1 | 1 | 10 | - | - |
| cs_dfstp_1 | 10 | 0 | - | - |
| cs_dfstp_1 | 10 | 10 | - | - |
| csl_dfstp_1 | 1 | 0 | - | - |
| csl_dfstp_1 | 1 | 10 | - | - |
| csl_dfstp_1 | 10 | 0 | - | - |
| csl_dfstp_1 | 10 | 10 | - | - |
| cbl_dfstp_1 | 1 | 0 | - | - |
| cbl_dfstp_1 | 1 | 10 | - | - |
| cbl_dfstp_1 | 10 | 0 | - | - |
| cbl_dfstp_1 | 10 | 10 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 1 | 0 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 1 | 10 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 10 | 0 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 10 | 10 | - | - |

## ss_100C_1v60

### Delays (ps)

| flop | CLK->Q rise | CLK->Q fall | CLK->Q_N rise | CLK->Q_N fall | SET_B->Q rise | SET_B->Q_N fall | RESET_B->Q fall | RESET_B->Q_N rise |
|---|---|---|---|---|---|---|---|---|
| dfbbp_1 | - | - | - | - | - | - | - | - |
| cs_dfbbp_1 | - | - | - | - | - | - | - | - |
| csl_dfbbp_1 | - | - | - | - | - | - | - | - |
| cbl_dfbbp_1 | - | - | - | - | - | - | - | - |
| dfrtp_1 | - | - | - | - | - | - | - | - |
| cs_dfrtp_1 | - | - | - | - | - | - | - | - |
| csl_dfrtp_1 | - | - | - | - | - | - | - | - |
| cbl_dfrtp_1 | - | - | - | - | - | - | - | - |
| dfstp_1 | - | - | - | - | - | - | - | - |
| cs_dfstp_1 | - | - | - | - | - | - | - | - |
| csl_dfstp_1 | - | - | - | - | - | - | - | - |
| cbl_dfstp_1 | - | - | - | - | - | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | - | - | - | - | - | - | - | - |

### Setup and hold (ps)

| flop | setup D rise | setup D fall | hold D rise | hold D fall |
|---|---|---|---|---|
| dfbbp_1 | - | - | - | - |
| cs_dfbbp_1 | - | - | - | - |
| csl_dfbbp_1 | - | - | - | - |
| cbl_dfbbp_1 | - | - | - | - |
| dfrtp_1 | - | - | - | - |
| cs_dfrtp_1 | - | - | - | - |
| csl_dfrtp_1 | - | - | - | - |
| cbl_dfrtp_1 | - | - | - | - |
| dfstp_1 | - | - | - | - |
| cs_dfstp_1 | - | - | - | - |
| csl_dfstp_1 | - | - | - | - |
| cbl_dfstp_1 | - | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | - | - | - | - |

### Supply current

| flop | static least uA | least state | static greatest uA | greatest state | average uA | p-p uA | energy/cycle fJ |
|---|---|---|---|---|---|---|---|
| dfbbp_1 | - | - | - | - | - | - | - |
| cs_dfbbp_1 | - | - | - | - | - | - | - |
| csl_dfbbp_1 | - | - | - | - | - | - | - |
| cbl_dfbbp_1 | - | - | - | - | - | - | - |
| dfrtp_1 | - | - | - | - | - | - | - |
| cs_dfrtp_1 | - | - | - | - | - | - | - |
| csl_dfrtp_1 | - | - | - | - | - | - | - |
| cbl_dfrtp_1 | - | - | - | - | - | - | - |
| dfstp_1 | - | - | - | - | - | - | - |
| cs_dfstp_1 | - | - | - | - | - | - | - |
| csl_dfstp_1 | - | - | - | - | - | - | - |
| cbl_dfstp_1 | - | - | - | - | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | - | - | - | - | - | - | - |

### Package bounce (mV)

| flop | L nH | decap pF | VDD p-p mV | VGND p-p mV |
|---|---|---|---|---|
| dfbbp_1 | 1 | 0 | - | - |
| dfbbp_1 | 1 | 10 | - | - |
| dfbbp_1 | 10 | 0 | - | - |
| dfbbp_1 | 10 | 10 | - | - |
| cs_dfbbp_1 | 1 | 0 | - | - |
| cs_dfbbp_1 | 1 | 10 | - | - |
| cs_dfbbp_1 | 10 | 0 | - | - |
| cs_dfbbp_1 | 10 | 10 | - | - |
| csl_dfbbp_1 | 1 | 0 | - | - |
| csl_dfbbp_1 | 1 | 10 | - | - |
| csl_dfbbp_1 | 10 | 0 | - | - |
| csl_dfbbp_1 | 10 | 10 | - | - |
| cbl_dfbbp_1 | 1 | 0 | - | - |
| cbl_dfbbp_1 | 1 | 10 | - | - |
| cbl_dfbbp_1 | 10 | 0 | - | - |
| cbl_dfbbp_1 | 10 | 10 | - | - |
| dfrtp_1 | 1 | 0 | - | - |
| dfrtp_1 | 1 | 10 | - | - |
| dfrtp_1 | 10 | 0 | - | - |
| dfrtp_1 | 10 | 10 | - | - |
| cs_dfrtp_1 | 1 | 0 | - | - |
| cs_dfrtp_1 | 1 | 10 | - | - |
| cs_dfrtp_1 | 10 | 0 | - | - |
| cs_dfrtp_1 | 10 | 10 | - | - |
| csl_dfrtp_1 | 1 | 0 | - | - |
| csl_dfrtp_1 | 1 | 10 | - | - |
| csl_dfrtp_1 | 10 | 0 | - | - |
| csl_dfrtp_1 | 10 | 10 | - | - |
| cbl_dfrtp_1 | 1 | 0 | - | - |
| cbl_dfrtp_1 | 1 | 10 | - | - |
| cbl_dfrtp_1 | 10 | 0 | - | - |
| cbl_dfrtp_1 | 10 | 10 | - | - |
| dfstp_1 | 1 | 0 | - | - |
| dfstp_1 | 1 | 10 | - | - |
| dfstp_1 | 10 | 0 | - | - |
| dfstp_1 | 10 | 10 | - | - |
| cs_dfstp_1 | 1 | 0 | - | - |
| cs_dfstp_1 | 1 | 10 | - | - |
| cs_dfstp_1 | 10 | 0 | - | - |
| cs_dfstp_1 | 10 | 10 | - | - |
| csl_dfstp_1 | 1 | 0 | - | - |
| csl_dfstp_1 | 1 | 10 | - | - |
| csl_dfstp_1 | 10 | 0 | - | - |
| csl_dfstp_1 | 10 | 10 | - | - |
| cbl_dfstp_1 | 1 | 0 | - | - |
| cbl_dfstp_1 | 1 | 10 | - | - |
| cbl_dfstp_1 | 10 | 0 | - | - |
| cbl_dfstp_1 | 10 | 10 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 1 | 0 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 1 | 10 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 10 | 0 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 10 | 10 | - | - |

## ff_n40C_1v95

### Delays (ps)

| flop | CLK->Q rise | CLK->Q fall | CLK->Q_N rise | CLK->Q_N fall | SET_B->Q rise | SET_B->Q_N fall | RESET_B->Q fall | RESET_B->Q_N rise |
|---|---|---|---|---|---|---|---|---|
| dfbbp_1 | - | - | - | - | - | - | - | - |
| cs_dfbbp_1 | - | - | - | - | - | - | - | - |
| csl_dfbbp_1 | - | - | - | - | - | - | - | - |
| cbl_dfbbp_1 | - | - | - | - | - | - | - | - |
| dfrtp_1 | - | - | - | - | - | - | - | - |
| cs_dfrtp_1 | - | - | - | - | - | - | - | - |
| csl_dfrtp_1 | - | - | - | - | - | - | - | - |
| cbl_dfrtp_1 | - | - | - | - | - | - | - | - |
| dfstp_1 | - | - | - | - | - | - | - | - |
| cs_dfstp_1 | - | - | - | - | - | - | - | - |
| csl_dfstp_1 | - | - | - | - | - | - | - | - |
| cbl_dfstp_1 | - | - | - | - | - | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | - | - | - | - | - | - | - | - |

### Setup and hold (ps)

| flop | setup D rise | setup D fall | hold D rise | hold D fall |
|---|---|---|---|---|
| dfbbp_1 | - | - | - | - |
| cs_dfbbp_1 | - | - | - | - |
| csl_dfbbp_1 | - | - | - | - |
| cbl_dfbbp_1 | - | - | - | - |
| dfrtp_1 | - | - | - | - |
| cs_dfrtp_1 | - | - | - | - |
| csl_dfrtp_1 | - | - | - | - |
| cbl_dfrtp_1 | - | - | - | - |
| dfstp_1 | - | - | - | - |
| cs_dfstp_1 | - | - | - | - |
| csl_dfstp_1 | - | - | - | - |
| cbl_dfstp_1 | - | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | - | - | - | - |

### Supply current

| flop | static least uA | least state | static greatest uA | greatest state | average uA | p-p uA | energy/cycle fJ |
|---|---|---|---|---|---|---|---|
| dfbbp_1 | - | - | - | - | - | - | - |
| cs_dfbbp_1 | - | - | - | - | - | - | - |
| csl_dfbbp_1 | - | - | - | - | - | - | - |
| cbl_dfbbp_1 | - | - | - | - | - | - | - |
| dfrtp_1 | - | - | - | - | - | - | - |
| cs_dfrtp_1 | - | - | - | - | - | - | - |
| csl_dfrtp_1 | - | - | - | - | - | - | - |
| cbl_dfrtp_1 | - | - | - | - | - | - | - |
| dfstp_1 | - | - | - | - | - | - | - |
| cs_dfstp_1 | - | - | - | - | - | - | - |
| csl_dfstp_1 | - | - | - | - | - | - | - |
| cbl_dfstp_1 | - | - | - | - | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | - | - | - | - | - | - | - |

### Package bounce (mV)

| flop | L nH | decap pF | VDD p-p mV | VGND p-p mV |
|---|---|---|---|---|
| dfbbp_1 | 1 | 0 | - | - |
| dfbbp_1 | 1 | 10 | - | - |
| dfbbp_1 | 10 | 0 | - | - |
| dfbbp_1 | 10 | 10 | - | - |
| cs_dfbbp_1 | 1 | 0 | - | - |
| cs_dfbbp_1 | 1 | 10 | - | - |
| cs_dfbbp_1 | 10 | 0 | - | - |
| cs_dfbbp_1 | 10 | 10 | - | - |
| csl_dfbbp_1 | 1 | 0 | - | - |
| csl_dfbbp_1 | 1 | 10 | - | - |
| csl_dfbbp_1 | 10 | 0 | - | - |
| csl_dfbbp_1 | 10 | 10 | - | - |
| cbl_dfbbp_1 | 1 | 0 | - | - |
| cbl_dfbbp_1 | 1 | 10 | - | - |
| cbl_dfbbp_1 | 10 | 0 | - | - |
| cbl_dfbbp_1 | 10 | 10 | - | - |
| dfrtp_1 | 1 | 0 | - | - |
| dfrtp_1 | 1 | 10 | - | - |
| dfrtp_1 | 10 | 0 | - | - |
| dfrtp_1 | 10 | 10 | - | - |
| cs_dfrtp_1 | 1 | 0 | - | - |
| cs_dfrtp_1 | 1 | 10 | - | - |
| cs_dfrtp_1 | 10 | 0 | - | - |
| cs_dfrtp_1 | 10 | 10 | - | - |
| csl_dfrtp_1 | 1 | 0 | - | - |
| csl_dfrtp_1 | 1 | 10 | - | - |
| csl_dfrtp_1 | 10 | 0 | - | - |
| csl_dfrtp_1 | 10 | 10 | - | - |
| cbl_dfrtp_1 | 1 | 0 | - | - |
| cbl_dfrtp_1 | 1 | 10 | - | - |
| cbl_dfrtp_1 | 10 | 0 | - | - |
| cbl_dfrtp_1 | 10 | 10 | - | - |
| dfstp_1 | 1 | 0 | - | - |
| dfstp_1 | 1 | 10 | - | - |
| dfstp_1 | 10 | 0 | - | - |
| dfstp_1 | 10 | 10 | - | - |
| cs_dfstp_1 | 1 | 0 | - | - |
| cs_dfstp_1 | 1 | 10 | - | - |
| cs_dfstp_1 | 10 | 0 | - | - |
| cs_dfstp_1 | 10 | 10 | - | - |
| csl_dfstp_1 | 1 | 0 | - | - |
| csl_dfstp_1 | 1 | 10 | - | - |
| csl_dfstp_1 | 10 | 0 | - | - |
| csl_dfstp_1 | 10 | 10 | - | - |
| cbl_dfstp_1 | 1 | 0 | - | - |
| cbl_dfstp_1 | 1 | 10 | - | - |
| cbl_dfstp_1 | 10 | 0 | - | - |
| cbl_dfstp_1 | 10 | 10 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 1 | 0 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 1 | 10 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 10 | 0 | - | - |
| sky130_fd_sc_hd__dfbbp_1 | 10 | 10 | - | - |
