<!-- The table is the output of `python3 -m wotau characterise --corner ss_125C_1v62 --jobs 5 --out build/ss125` at commit ec690b1 (5 workers, 8 cores, beside the tt_125C_1v80 run on 2 more), copied as it stands; do not edit. -->
# Benchmark of ss_125C_1v62

The run took 67 minutes with 5 workers on an 8-core machine whose other cores ran the tt_125C_1v80 characterisation (2 workers) and, in its last half hour, a 40-second test run, a sign-off run of tt_125C_1v80 and that corner's own check, each on 2 workers, beside it: 99 ngspice processes, 3549 transients and 19573.9 CPU-s (326.2 CPU-minutes), three times the plan's budget of 110 CPU-minutes for a corner. The kit's index at this process and voltage (from `ss_100C_1v60`) takes input transitions to 5 ns and loads to 0.35 pF, against 1.5 ns and 0.16 pF at tt; a 5 ns transition is a full ramp of 8.3 ns, every window of the decks is 3.33 times as long as at tt, and the largest step stays 2 ps, so a transient costs about three times as much. The D hold of `sky130_fd_sc_hd__edfxtp_1` (D falling) missed at one point and was left out; its search is counted in the table.

```
table                                                        processes transients    cpu_s
sky130_fd_sc_hd__dfxtp_1/ss_125C_1v62/D-CLK/setup_rising             2        132    415.5
sky130_fd_sc_hd__dfxtp_1/ss_125C_1v62/D-CLK/hold_rising              2        138    439.5
sky130_fd_sc_hd__dfxtp_4/ss_125C_1v62/D-CLK/setup_rising             2        130    494.8
sky130_fd_sc_hd__dfxtp_4/ss_125C_1v62/D-CLK/hold_rising              2        134    498.0
sky130_fd_sc_hd__dfrtp_2/ss_125C_1v62/D-CLK/setup_rising             2        128    496.8
sky130_fd_sc_hd__dfrtp_2/ss_125C_1v62/D-CLK/hold_rising              2        129    519.1
sky130_fd_sc_hd__dfbbp_1/ss_125C_1v62/D-CLK/setup_rising             2        141    775.5
sky130_fd_sc_hd__dfbbp_1/ss_125C_1v62/D-CLK/hold_rising              2        157    911.7
sky130_fd_sc_hd__sdfxtp_2/ss_125C_1v62/D-CLK/setup_rising            2        130    562.6
sky130_fd_sc_hd__sdfxtp_2/ss_125C_1v62/D-CLK/hold_rising             2        136    614.6
sky130_fd_sc_hd__sdfxtp_2/ss_125C_1v62/SCD-CLK/setup_rising          2        140    628.3
sky130_fd_sc_hd__sdfxtp_2/ss_125C_1v62/SCD-CLK/hold_rising           2        136    633.0
sky130_fd_sc_hd__sdfxtp_2/ss_125C_1v62/SCE-CLK/setup_rising          4        272   1187.7
sky130_fd_sc_hd__sdfxtp_2/ss_125C_1v62/SCE-CLK/hold_rising           4        263   1189.4
sky130_fd_sc_hd__edfxtp_1/ss_125C_1v62/D-CLK/setup_rising            2        138    628.8
sky130_fd_sc_hd__edfxtp_1/ss_125C_1v62/D-CLK/hold_rising (missed; 0 process(es) not counted)         2        113    498.6
sky130_fd_sc_hd__edfxtp_1/ss_125C_1v62/DE-CLK/setup_rising           4        384   1829.8
sky130_fd_sc_hd__edfxtp_1/ss_125C_1v62/DE-CLK/hold_rising            4        399   1899.9
sky130_fd_sc_hd__dfxtp_1/ss_125C_1v62/Q-CLK/rising_edge              7         49    449.2
sky130_fd_sc_hd__dfxtp_1/ss_125C_1v62/capacitance                    1          1      3.8
sky130_fd_sc_hd__dfxtp_4/ss_125C_1v62/Q-CLK/rising_edge              7         49    577.7
sky130_fd_sc_hd__dfxtp_4/ss_125C_1v62/capacitance                    1          1      5.0
sky130_fd_sc_hd__dfrtp_2/ss_125C_1v62/Q-CLK/rising_edge              7         49    625.3
sky130_fd_sc_hd__dfrtp_2/ss_125C_1v62/capacitance                    1          1      8.2
sky130_fd_sc_hd__dfbbp_1/ss_125C_1v62/Q-CLK/rising_edge              7         49    915.8
sky130_fd_sc_hd__dfbbp_1/ss_125C_1v62/Q_N-CLK/rising_edge            7         49   1014.2
sky130_fd_sc_hd__dfbbp_1/ss_125C_1v62/capacitance                    1          1     17.5
sky130_fd_sc_hd__sdfxtp_2/ss_125C_1v62/Q-CLK/rising_edge             7         49    855.7
sky130_fd_sc_hd__sdfxtp_2/ss_125C_1v62/capacitance                   1          1     17.9
sky130_fd_sc_hd__edfxtp_1/ss_125C_1v62/Q-CLK/rising_edge             7         49    850.8
sky130_fd_sc_hd__edfxtp_1/ss_125C_1v62/capacitance                   1          1      9.4
sky130_fd_sc_hd__dfxtp_1 in all                                     12        320   1307.9
sky130_fd_sc_hd__dfxtp_4 in all                                     12        314   1575.5
sky130_fd_sc_hd__dfrtp_2 in all                                     12        307   1649.3
sky130_fd_sc_hd__dfbbp_1 in all                                     19        397   3634.6
sky130_fd_sc_hd__sdfxtp_2 in all                                    24       1127   5689.2
sky130_fd_sc_hd__edfxtp_1 in all                                    20       1084   5717.3
total                                                               99       3549  19573.9
```
