<!-- The table is the output of `wotau characterise --corner tt_025C_1v80 --jobs 6 --out build/full2` at commit 1077aee (6 workers, 8 cores), copied as it stands; do not edit. -->
# Benchmark of the flow check at tt_025C_1v80

The run took 18 minutes with 6 workers on an 8-core machine that was running other work beside it: 99 ngspice processes, 3338 transients and 6091 CPU-s (101.5 CPU-minutes), within the plan's budget of 110 CPU-minutes for a corner. The 44 constraint searches took 4393 CPU-s, the 16 of SCE and DE 1870 CPU-s of it. At commit d090365 the same corner took 20701 CPU-s, 19150 of them in the searches.

```
table                                                        processes transients    cpu_s
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/D-CLK/setup_rising             2        132    127.0
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/D-CLK/hold_rising              2        123    124.5
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D-CLK/setup_rising             2        124    162.3
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D-CLK/hold_rising              2        124    159.0
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/D-CLK/setup_rising             2        122    152.4
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/D-CLK/hold_rising              2        126    161.7
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/D-CLK/setup_rising             2        119    224.3
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/D-CLK/hold_rising              2        142    270.4
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/D-CLK/setup_rising            2        122    170.9
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/D-CLK/hold_rising             2        124    172.7
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCD-CLK/setup_rising          2        121    166.3
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCD-CLK/hold_rising           2        125    186.6
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCE-CLK/setup_rising          4        248    346.3
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCE-CLK/hold_rising           4        247    372.0
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/D-CLK/setup_rising            2        134    214.1
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/D-CLK/hold_rising             2        135    230.6
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/DE-CLK/setup_rising           4        352    580.5
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/DE-CLK/hold_rising            4        369    571.7
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/Q-CLK/rising_edge              7         49    139.2
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/capacitance                    1          1      1.4
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/Q-CLK/rising_edge              7         49    221.7
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/capacitance                    1          1      2.1
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/Q-CLK/rising_edge              7         49    238.7
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/capacitance                    1          1      3.3
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/Q-CLK/rising_edge              7         49    324.8
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/Q_N-CLK/rising_edge            7         49    303.2
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/capacitance                    1          1      4.8
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/Q-CLK/rising_edge             7         49    212.2
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/capacitance                   1          1      4.2
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/Q-CLK/rising_edge             7         49    238.4
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/capacitance                   1          1      3.2
sky130_fd_sc_hd__dfxtp_1 in all                                     12        305    392.1
sky130_fd_sc_hd__dfxtp_4 in all                                     12        298    545.1
sky130_fd_sc_hd__dfrtp_2 in all                                     12        298    556.1
sky130_fd_sc_hd__dfbbp_1 in all                                     19        360   1127.5
sky130_fd_sc_hd__sdfxtp_2 in all                                    24       1037   1631.4
sky130_fd_sc_hd__edfxtp_1 in all                                    20       1040   1838.6
total                                                               99       3338   6090.8
```
