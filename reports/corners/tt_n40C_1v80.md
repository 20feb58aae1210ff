# Characterisation of tt_n40C_1v80

Made by `wotau characterise --corner tt_n40C_1v80 --jobs 4` at commit 3916220, on 4 cores of an 8-core machine beside the tau sweep on 3 others; 31 minutes of wall time. The table is the command's own benchmark, as it printed it.

```
table                                                        processes transients    cpu_s
sky130_fd_sc_hd__dfxtp_1/tt_n40C_1v80/D-CLK/setup_rising/rise_constraint         1         61     66.4
sky130_fd_sc_hd__dfxtp_1/tt_n40C_1v80/D-CLK/setup_rising/fall_constraint         1         66     69.5
sky130_fd_sc_hd__dfxtp_1/tt_n40C_1v80/D-CLK/hold_rising/rise_constraint         1         74     84.7
sky130_fd_sc_hd__dfxtp_1/tt_n40C_1v80/D-CLK/hold_rising/fall_constraint         1         57     61.1
sky130_fd_sc_hd__dfxtp_4/tt_n40C_1v80/D-CLK/setup_rising/rise_constraint         1         62     85.1
sky130_fd_sc_hd__dfxtp_4/tt_n40C_1v80/D-CLK/setup_rising/fall_constraint         1         65     83.3
sky130_fd_sc_hd__dfxtp_4/tt_n40C_1v80/D-CLK/hold_rising/rise_constraint         1         74    106.7
sky130_fd_sc_hd__dfxtp_4/tt_n40C_1v80/D-CLK/hold_rising/fall_constraint         1         57     83.9
sky130_fd_sc_hd__dfrtp_2/tt_n40C_1v80/D-CLK/setup_rising/rise_constraint         1         59     88.2
sky130_fd_sc_hd__dfrtp_2/tt_n40C_1v80/D-CLK/setup_rising/fall_constraint         1         64     95.4
sky130_fd_sc_hd__dfrtp_2/tt_n40C_1v80/D-CLK/hold_rising/rise_constraint         1         74    116.3
sky130_fd_sc_hd__dfrtp_2/tt_n40C_1v80/D-CLK/hold_rising/fall_constraint         1         56     84.0
sky130_fd_sc_hd__dfbbp_1/tt_n40C_1v80/D-CLK/setup_rising/rise_constraint         1         69    146.5
sky130_fd_sc_hd__dfbbp_1/tt_n40C_1v80/D-CLK/setup_rising/fall_constraint         1         55    116.5
sky130_fd_sc_hd__dfbbp_1/tt_n40C_1v80/D-CLK/hold_rising/rise_constraint         1         69    167.2
sky130_fd_sc_hd__dfbbp_1/tt_n40C_1v80/D-CLK/hold_rising/fall_constraint         1         79    204.8
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/D-CLK/setup_rising/rise_constraint         1         59    123.5
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/D-CLK/setup_rising/fall_constraint         1         62    123.0
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/D-CLK/hold_rising/rise_constraint         1         77    148.8
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/D-CLK/hold_rising/fall_constraint         1         51     93.2
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/SCD-CLK/setup_rising/rise_constraint         1         59    104.8
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/SCD-CLK/setup_rising/fall_constraint         1         64    108.6
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/SCD-CLK/hold_rising/rise_constraint         1         75    128.3
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/SCD-CLK/hold_rising/fall_constraint         1         53     86.2
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/SCE-CLK/setup_rising/rise_constraint         2        116    177.2
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/SCE-CLK/setup_rising/fall_constraint         2        129    222.8
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/SCE-CLK/hold_rising/rise_constraint         2        129    244.3
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/SCE-CLK/hold_rising/fall_constraint         2        139    255.4
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/D-CLK/setup_rising/rise_constraint         1         76    141.2
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/D-CLK/setup_rising/fall_constraint         1         64    108.1
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/D-CLK/hold_rising/rise_constraint         1         70    123.8
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/D-CLK/hold_rising/fall_constraint         1         74    134.2
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/DE-CLK/setup_rising/rise_constraint         2        130    243.9
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/DE-CLK/setup_rising/fall_constraint         2        229    449.3
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/DE-CLK/hold_rising/rise_constraint         2        227    453.6
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/DE-CLK/hold_rising/fall_constraint         2        147    269.7
sky130_fd_sc_hd__dfxtp_1/tt_n40C_1v80/Q-CLK/rising_edge              7         49    164.5
sky130_fd_sc_hd__dfxtp_1/tt_n40C_1v80/capacitance                    1          1      1.5
sky130_fd_sc_hd__dfxtp_4/tt_n40C_1v80/Q-CLK/rising_edge              7         49    217.8
sky130_fd_sc_hd__dfxtp_4/tt_n40C_1v80/capacitance                    1          1      2.0
sky130_fd_sc_hd__dfrtp_2/tt_n40C_1v80/Q-CLK/rising_edge              7         49    241.3
sky130_fd_sc_hd__dfrtp_2/tt_n40C_1v80/capacitance                    1          1      3.0
sky130_fd_sc_hd__dfbbp_1/tt_n40C_1v80/Q-CLK/rising_edge              7         49    383.3
sky130_fd_sc_hd__dfbbp_1/tt_n40C_1v80/Q_N-CLK/rising_edge            7         49    384.0
sky130_fd_sc_hd__dfbbp_1/tt_n40C_1v80/capacitance                    1          1      6.6
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/Q-CLK/rising_edge             7         49    265.0
sky130_fd_sc_hd__sdfxtp_2/tt_n40C_1v80/capacitance                   1          1      4.2
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/Q-CLK/rising_edge             7         49    278.5
sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/capacitance                   1          1      3.5
sky130_fd_sc_hd__dfxtp_1 in all                                     12        308    447.6
sky130_fd_sc_hd__dfxtp_4 in all                                     12        308    578.9
sky130_fd_sc_hd__dfrtp_2 in all                                     12        303    628.2
sky130_fd_sc_hd__dfbbp_1 in all                                     19        371   1408.9
sky130_fd_sc_hd__sdfxtp_2 in all                                    24       1063   2085.5
sky130_fd_sc_hd__edfxtp_1 in all                                    20       1067   2205.8
total                                                               99       3420   7354.9
```
