<!-- The table is the output of `python3 -m wotau characterise --corner tt_025C_1v80 --jobs 6 --out build/full4` at commit da11421 (6 workers, 8 cores), copied as it stands; do not edit. -->
# Benchmark of the flow check at tt_025C_1v80

The run took 25 minutes with 6 workers on an 8-core machine that ran other ngspice jobs (up to seven processes) beside it for part of that time: 99 ngspice processes, 3291 transients and 7272 CPU-s (121.2 CPU-minutes), above the plan's budget of 110 CPU-minutes for a corner. The netlists of commit da11421 hold three to four times the capacitors of the earlier ones, because each capacitor of the C-only extraction is spread over the subnodes of its net. At commit 1077aee, on the earlier netlists, the same command took 6091 CPU-s (`reports/flow-check/benchmark.md` as committed at 25cc7d6). The D setup of `sky130_fd_sc_hd__edfxtp_1` (D rising) missed and was left out; its search is counted in the table.

```
table                                                        processes transients    cpu_s
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/D-CLK/setup_rising             2        129    137.5
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/D-CLK/hold_rising              2        125    138.1
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D-CLK/setup_rising             2        128    174.5
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D-CLK/hold_rising              2        122    187.4
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/D-CLK/setup_rising             2        118    190.6
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/D-CLK/hold_rising              2        124    205.7
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/D-CLK/setup_rising             2        122    258.1
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/D-CLK/hold_rising              2        145    321.7
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/D-CLK/setup_rising            2        118    195.6
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/D-CLK/hold_rising             2        122    220.0
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCD-CLK/setup_rising          2        125    225.7
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCD-CLK/hold_rising           2        129    250.7
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCE-CLK/setup_rising          4        244    424.9
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCE-CLK/hold_rising           4        244    457.3
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/D-CLK/setup_rising (missed; 0 process(es) not counted)         2         74    127.2
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/D-CLK/hold_rising             2        139    270.7
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/DE-CLK/setup_rising           4        360    710.9
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/DE-CLK/hold_rising            4        374    733.5
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/Q-CLK/rising_edge              7         49    197.3
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/capacitance                    1          1      2.4
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/Q-CLK/rising_edge              7         49    245.8
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/capacitance                    1          1      2.7
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/Q-CLK/rising_edge              7         49    265.7
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/capacitance                    1          1      4.1
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/Q-CLK/rising_edge              7         49    375.4
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/Q_N-CLK/rising_edge            7         49    377.1
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/capacitance                    1          1      7.0
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/Q-CLK/rising_edge             7         49    278.1
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/capacitance                   1          1      6.4
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/Q-CLK/rising_edge             7         49    276.2
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/capacitance                   1          1      3.3
sky130_fd_sc_hd__dfxtp_1 in all                                     12        304    475.3
sky130_fd_sc_hd__dfxtp_4 in all                                     12        300    610.4
sky130_fd_sc_hd__dfrtp_2 in all                                     12        292    666.1
sky130_fd_sc_hd__dfbbp_1 in all                                     19        366   1339.3
sky130_fd_sc_hd__sdfxtp_2 in all                                    24       1032   2058.7
sky130_fd_sc_hd__edfxtp_1 in all                                    20        997   2121.9
total                                                               99       3291   7271.8
```
