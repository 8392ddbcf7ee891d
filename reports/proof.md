# Epav proof report

## Findings against the shipped library

Made by make coverage at f1d1bd0. Each arc of the kit's library for the listed cells is compared with the
written one. The findings are reported, not required to be zero.

The table below gives each arc's standing, its timing_sense in the kit and here, the median of
|written - kit| / kit over the kit's points of the four NLDM tables, and for a constraint the
median and the largest written - kit difference over its points.

| cell | arc | standing | timing_sense (kit / written) | NLDM median error | constraint difference (median, largest) |
|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X/combinational | written | agrees (positive_unate / positive_unate) | 14.0% | - |
| lpflow_inputiso1p_1 | SLEEP->X/combinational | written | agrees (positive_unate / positive_unate) | 14.5% | - |
| lpflow_inputiso0n_1 | A->X/combinational | written | agrees (positive_unate / positive_unate) | 12.8% | - |
| lpflow_inputiso0n_1 | SLEEP_B->X/combinational | written | agrees (positive_unate / positive_unate) | 13.9% | - |
| lpflow_isobufsrc_2 | A->X/combinational | written | agrees (positive_unate / positive_unate) | 6.4% | - |
| lpflow_isobufsrc_2 | SLEEP->X/combinational | written | agrees (negative_unate / negative_unate) | 6.5% | - |
| lpflow_clkinvkapwr_4 | A->Y/combinational | written | agrees (negative_unate / negative_unate) | 10.8% | - |
| lpflow_clkbufkapwr_8 | A->X/combinational | written | agrees (positive_unate / positive_unate) | 17.3% | - |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | written | agrees (- / -) | - | -42.8 ps, -174.3 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | written | agrees (- / -) | - | +56.6 ps, +76.6 ps |
| lpflow_inputisolatch_1 | D->Q/combinational | written | agrees (positive_unate / positive_unate) | 13.9% | - |
| lpflow_inputisolatch_1 | SLEEP_B->Q/rising_edge | written | agrees (non_unate / non_unate) | 19.5% | - |
| lpflow_inputisolatch_1 | SLEEP_B->SLEEP_B/min_pulse_width | written | agrees (- / -) | - | -667.6 ps, -2321.9 ps |

The table below gives every constraint point, indexed by the related and then the constrained
pin's transition (ns).

| cell | arc | table and point | kit | written | written - kit |
|---|---|---|---|---|---|
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | rise_constraint 0.01 0.01 | 0.8 ps | 4.9 ps | +4.1 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | rise_constraint 0.01 0.5 | 121.0 ps | 110.1 ps | -10.9 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | rise_constraint 0.01 1.5 | 220.3 ps | 172.0 ps | -48.3 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | rise_constraint 0.5 0.01 | -170.7 ps | -153.2 ps | +17.5 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | rise_constraint 0.5 0.5 | -60.3 ps | -63.4 ps | -3.2 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | rise_constraint 0.5 1.5 | 32.9 ps | -2.1 ps | -35.0 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | rise_constraint 1.5 0.01 | -342.0 ps | -325.9 ps | +16.1 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | rise_constraint 1.5 0.5 | -247.4 ps | -252.3 ps | -4.8 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | rise_constraint 1.5 1.5 | -165.2 ps | -195.7 ps | -30.4 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | fall_constraint 0.01 0.01 | 303.5 ps | 172.2 ps | -131.3 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | fall_constraint 0.01 0.5 | 436.0 ps | 332.9 ps | -103.1 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | fall_constraint 0.01 1.5 | 609.7 ps | 572.4 ps | -37.3 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | fall_constraint 0.5 0.01 | 218.7 ps | 79.2 ps | -139.5 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | fall_constraint 0.5 0.5 | 362.1 ps | 229.4 ps | -132.7 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | fall_constraint 0.5 1.5 | 583.5 ps | 459.7 ps | -123.8 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | fall_constraint 1.5 0.01 | 151.1 ps | 37.8 ps | -113.3 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | fall_constraint 1.5 0.5 | 288.5 ps | 138.6 ps | -149.8 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/setup_falling | fall_constraint 1.5 1.5 | 512.3 ps | 337.9 ps | -174.3 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | rise_constraint 0.01 0.01 | 13.0 ps | 4.4 ps | -8.6 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | rise_constraint 0.01 0.5 | -106.0 ps | -91.4 ps | +14.6 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | rise_constraint 0.01 1.5 | -209.0 ps | -139.4 ps | +69.6 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | rise_constraint 0.5 0.01 | 185.7 ps | 163.1 ps | -22.7 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | rise_constraint 0.5 0.5 | 75.2 ps | 79.9 ps | +4.7 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | rise_constraint 0.5 1.5 | -24.0 ps | 33.0 ps | +57.0 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | rise_constraint 1.5 0.01 | 361.9 ps | 338.9 ps | -23.0 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | rise_constraint 1.5 0.5 | 264.9 ps | 267.9 ps | +3.1 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | rise_constraint 1.5 1.5 | 176.6 ps | 225.2 ps | +48.6 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | fall_constraint 0.01 0.01 | -199.4 ps | -132.9 ps | +66.6 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | fall_constraint 0.01 0.5 | -352.6 ps | -289.5 ps | +63.2 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | fall_constraint 0.01 1.5 | -576.4 ps | -511.2 ps | +65.2 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | fall_constraint 0.5 0.01 | -97.5 ps | -42.0 ps | +55.5 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | fall_constraint 0.5 0.5 | -248.2 ps | -192.1 ps | +56.2 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | fall_constraint 0.5 1.5 | -462.3 ps | -405.1 ps | +57.2 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | fall_constraint 1.5 0.01 | -11.6 ps | 49.4 ps | +61.1 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | fall_constraint 1.5 0.5 | -151.4 ps | -81.3 ps | +70.1 ps |
| lpflow_inputisolatch_1 | SLEEP_B->D/hold_falling | fall_constraint 1.5 1.5 | -360.5 ps | -284.0 ps | +76.6 ps |
| lpflow_inputisolatch_1 | SLEEP_B->SLEEP_B/min_pulse_width | rise_constraint 0.01 | 311.5 ps | 167.0 ps | -144.5 ps |
| lpflow_inputisolatch_1 | SLEEP_B->SLEEP_B/min_pulse_width | rise_constraint 0.5 | 833.3 ps | 165.7 ps | -667.6 ps |
| lpflow_inputisolatch_1 | SLEEP_B->SLEEP_B/min_pulse_width | rise_constraint 1.5 | 2500.0 ps | 178.1 ps | -2321.9 ps |

Coverage: every shipped arc of the listed cells is written or on the pending list.
