<!-- The table is the output of `wotau characterise --corner tt_025C_1v80` at commit d090365 (8 workers, 8 cores), copied as it stands; do not edit. -->
# Benchmark of the flow check at tt_025C_1v80

The run took about 47 minutes on 8 cores: 99 ngspice processes, 4107 transients and 20701 CPU-s (345 CPU-minutes), against the plan's budget of 75 to 110 CPU-minutes for a whole corner with the asynchronous arcs. The 44 constraint searches took 19150 CPU-s, the 16 of SCE and DE 7891 CPU-s of it.

```
table                                                        processes transients    cpu_s
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/D-CLK/setup_rising             2        170    585.4
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/D-CLK/hold_rising              2        154    541.7
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D-CLK/setup_rising             2        169    788.9
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D-CLK/hold_rising              2        152    734.3
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/D-CLK/setup_rising             2        161    708.6
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/D-CLK/hold_rising              2        156    704.9
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/D-CLK/setup_rising             2        155   1009.5
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/D-CLK/hold_rising              2        180   1191.5
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/D-CLK/setup_rising            2        161    771.3
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/D-CLK/hold_rising             2        158    798.9
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCD-CLK/setup_rising          2        157    771.7
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCD-CLK/hold_rising           2        156    821.6
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCE-CLK/setup_rising          4        313   1599.1
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/SCE-CLK/hold_rising           4        311   1646.8
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/D-CLK/setup_rising            2        169    902.2
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/D-CLK/hold_rising             2        175    927.8
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/DE-CLK/setup_rising           4        426   2305.5
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/DE-CLK/hold_rising            4        435   2339.8
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/Q-CLK/rising_edge              7         49    140.8
sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/capacitance                    1          1      1.4
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/Q-CLK/rising_edge              7         49    199.1
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/capacitance                    1          1      1.9
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/Q-CLK/rising_edge              7         49    193.7
sky130_fd_sc_hd__dfrtp_2/tt_025C_1v80/capacitance                    1          1      2.5
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/Q-CLK/rising_edge              7         49    285.0
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/Q_N-CLK/rising_edge            7         49    284.4
sky130_fd_sc_hd__dfbbp_1/tt_025C_1v80/capacitance                    1          1      4.8
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/Q-CLK/rising_edge             7         49    207.3
sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/capacitance                   1          1      3.5
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/Q-CLK/rising_edge             7         49    223.9
sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/capacitance                   1          1      3.1
sky130_fd_sc_hd__dfxtp_1 in all                                     12        374   1269.3
sky130_fd_sc_hd__dfxtp_4 in all                                     12        371   1724.2
sky130_fd_sc_hd__dfrtp_2 in all                                     12        367   1609.6
sky130_fd_sc_hd__dfbbp_1 in all                                     19        434   2775.2
sky130_fd_sc_hd__sdfxtp_2 in all                                    24       1306   6620.2
sky130_fd_sc_hd__edfxtp_1 in all                                    20       1255   6702.3
total                                                               99       4107  20700.8
```
