<!-- The table is the output of `python3 -m wotau characterise --corner tt_125C_1v80 --jobs 2 --out build/tt125` at commit ec690b1 (2 workers, 8 cores, beside the ss_125C_1v62 run on 5 more), copied as it stands; do not edit. -->
# Benchmark of tt_125C_1v80

The run took 51 minutes with 2 workers on an 8-core machine whose other cores ran the ss_125C_1v62 characterisation (5 workers) and, once, a 40-second test run beside it: 99 ngspice processes, 3370 transients and 6118.7 CPU-s (102.0 CPU-minutes), within the plan's budget of 110 CPU-minutes for a corner. Every table of the six cells was written; nothing missed.

```
table                                                        processes transients    cpu_s
sky130_fd_sc_hd__dfxtp_1/tt_125C_1v80/D-CLK/setup_rising             2        120    125.9
sky130_fd_sc_hd__dfxtp_1/tt_125C_1v80/D-CLK/hold_rising              2        127    136.7
sky130_fd_sc_hd__dfxtp_4/tt_125C_1v80/D-CLK/setup_rising             2        123    158.4
sky130_fd_sc_hd__dfxtp_4/tt_125C_1v80/D-CLK/hold_rising              2        132    166.4
sky130_fd_sc_hd__dfrtp_2/tt_125C_1v80/D-CLK/setup_rising             2        116    150.1
sky130_fd_sc_hd__dfrtp_2/tt_125C_1v80/D-CLK/hold_rising              2        123    160.5
sky130_fd_sc_hd__dfbbp_1/tt_125C_1v80/D-CLK/setup_rising             2        129    232.9
sky130_fd_sc_hd__dfbbp_1/tt_125C_1v80/D-CLK/hold_rising              2        150    279.5
sky130_fd_sc_hd__sdfxtp_2/tt_125C_1v80/D-CLK/setup_rising            2        124    176.4
sky130_fd_sc_hd__sdfxtp_2/tt_125C_1v80/D-CLK/hold_rising             2        126    191.5
sky130_fd_sc_hd__sdfxtp_2/tt_125C_1v80/SCD-CLK/setup_rising          2        125    181.0
sky130_fd_sc_hd__sdfxtp_2/tt_125C_1v80/SCD-CLK/hold_rising           2        133    208.1
sky130_fd_sc_hd__sdfxtp_2/tt_125C_1v80/SCE-CLK/setup_rising          4        244    356.8
sky130_fd_sc_hd__sdfxtp_2/tt_125C_1v80/SCE-CLK/hold_rising           4        254    398.2
sky130_fd_sc_hd__edfxtp_1/tt_125C_1v80/D-CLK/setup_rising            2        134    200.4
sky130_fd_sc_hd__edfxtp_1/tt_125C_1v80/D-CLK/hold_rising             2        139    212.3
sky130_fd_sc_hd__edfxtp_1/tt_125C_1v80/DE-CLK/setup_rising           4        359    568.6
sky130_fd_sc_hd__edfxtp_1/tt_125C_1v80/DE-CLK/hold_rising            4        363    578.8
sky130_fd_sc_hd__dfxtp_1/tt_125C_1v80/Q-CLK/rising_edge              7         49    147.3
sky130_fd_sc_hd__dfxtp_1/tt_125C_1v80/capacitance                    1          1      1.4
sky130_fd_sc_hd__dfxtp_4/tt_125C_1v80/Q-CLK/rising_edge              7         49    192.0
sky130_fd_sc_hd__dfxtp_4/tt_125C_1v80/capacitance                    1          1      1.8
sky130_fd_sc_hd__dfrtp_2/tt_125C_1v80/Q-CLK/rising_edge              7         49    212.3
sky130_fd_sc_hd__dfrtp_2/tt_125C_1v80/capacitance                    1          1      2.9
sky130_fd_sc_hd__dfbbp_1/tt_125C_1v80/Q-CLK/rising_edge              7         49    292.3
sky130_fd_sc_hd__dfbbp_1/tt_125C_1v80/Q_N-CLK/rising_edge            7         49    303.9
sky130_fd_sc_hd__dfbbp_1/tt_125C_1v80/capacitance                    1          1      5.8
sky130_fd_sc_hd__sdfxtp_2/tt_125C_1v80/Q-CLK/rising_edge             7         49    227.8
sky130_fd_sc_hd__sdfxtp_2/tt_125C_1v80/capacitance                   1          1      4.8
sky130_fd_sc_hd__edfxtp_1/tt_125C_1v80/Q-CLK/rising_edge             7         49    240.6
sky130_fd_sc_hd__edfxtp_1/tt_125C_1v80/capacitance                   1          1      3.2
sky130_fd_sc_hd__dfxtp_1 in all                                     12        297    411.4
sky130_fd_sc_hd__dfxtp_4 in all                                     12        305    518.7
sky130_fd_sc_hd__dfrtp_2 in all                                     12        289    525.8
sky130_fd_sc_hd__dfbbp_1 in all                                     19        378   1114.4
sky130_fd_sc_hd__sdfxtp_2 in all                                    24       1056   1744.5
sky130_fd_sc_hd__edfxtp_1 in all                                    20       1045   1803.8
total                                                               99       3370   6118.7
```
