# Crossing study

The specification's five corners move the MOS, HBT, resistor and capacitor corners of the kit together, at 2.5 V. Its ranges also allow them to move apart, and VCC to sit at 2.375 V. This study runs the driver once at twelve such crossings, outside CI, and compares every figure with the specification's rows. The driver has no layout yet, so every run is on the schematic, with driver_core extracted in the loop bench alone.

## Crossings

signoff/crossings.toml adds the crossings to the driver's configuration as corners. It adds no row. The first two crossings run at 2.375 V, and the last two at 2.5 V. At 2.5 V, crossing a_cold would be the specification's slow_cold.

| crossing | MOS | HBT | resistors | capacitors | VCC | temperatures |
|---|---|---|---|---|---|---|
| a | ss | wcs | wcs | wcs | 2.375 V | -25, 27 and 100 C |
| b | ff | bcs | bcs | bcs | 2.375 V | -25, 27 and 100 C |
| c | ff | bcs | wcs | wcs | 2.5 V | -25, 27 and 100 C |
| d | ss | wcs | bcs | bcs | 2.5 V | -25, 27 and 100 C |

Each corner is named after its crossing and its temperature, for example crossing_d_hot for crossing d at 100 C.

## Running the study

You run each bench at the twelve crossings with one command, here for the dc bench.

```
signoff sim signoff/crossings.toml dc --samples 0 --corner crossing_a_cold,crossing_a_room,crossing_a_hot,crossing_b_cold,crossing_b_room,crossing_b_hot,crossing_c_cold,crossing_c_room,crossing_c_hot,crossing_d_cold,crossing_d_room,crossing_d_hot
```

The figures below come from one run of that command for each of the dc, ac, twotone, p1db, startup, loop, cm and noise benches, on the benches of commit e215cbe. signoff judged each row of the driver that the bench feeds at every crossing, and printed the figures that the tables give.

## Rows at the crossings

Every row was met at every crossing. The table gives each row's worst crossing, and the worst of the five corners from `signoff run signoff/driver.toml --only spec` on a clean clone of the same commit.

| row | limit | worst at the crossings | worst at the five corners |
|---|---|---|---|
| gain_corners | at least 10 dB | 10.601 dB at crossing_d_hot | 11.394 dB at slow_hot |
| imd3_corners | at most -36 dBc | -39.159 dBc at crossing_d_cold | -39.866 dBc at slow_cold |
| op1db | at least 2 dBm | 4.874 dBm at crossing_a_cold | 5.351 dBm at slow_cold |
| s11 | at most -10 dB | -21.445 dB at crossing_d_hot | -23.146 dB at slow_cold |
| supply_current | at most 30 mA | 15.999 mA at crossing_c_hot | 16.043 mA at fast_hot |
| supply_current_drive | at most 30 mA | 23.684 mA at crossing_b_hot | 24.802 mA at fast_hot |
| vce_peak | at most 1.5 V | 1.370 V at crossing_a_cold | 1.298 V at slow_cold |
| stability | at least 1 | 2.069 at crossing_a_hot | 2.072 at slow_hot |
| lv_stress | at most 1.65 V | 1.399 V at crossing_a_hot | 1.400 V at slow_hot |
| noise_figure | at most 8 dB | 6.588 dB at crossing_d_hot | 6.166 dB at slow_hot |
| loop_phase_margin | at least 45 degrees | 62.53 degrees at crossing_b_hot | 61.66 degrees at fast_hot |
| loop_gain_margin | at least 10 dB | 56.56 dB at crossing_d_hot | 59.01 dB at slow_hot |
| cm_stability | at least 1 | 1.205 at crossing_c_hot | 1.198 at fast_hot |
| startup_vce | at most 1.5 V | 1.382 V at crossing_a_cold | 1.300 V at slow_cold |
| startup_ring | at most 1 % | 0.0006 % at crossing_b_cold | 0.0004 % at typical |

The gain has the least margin. Crossing d, with bcs resistors and capacitors against wcs HBT, gives 10.601 dB at 100 C, 0.79 dB under the worst corner. The study did not separate the parts of that loss. The low supply of crossing a costs 0.48 dB of OP1dB at -25 C against slow_cold, and raises the peak VCE at P1dB and the start-up VCE by about 0.07 and 0.08 V. No crossing misses a row, so none is kept as a crossing row in signoff/driver.toml and none is listed on signoff/pending.

## Figures at every crossing

### dc

| crossing | idd_ma | vb_v | vcas_v | core_ma | replica_scaled_ma | tracking_pct | vce_max_v | lv_vmax_v |
|---|---|---|---|---|---|---|---|---|
| a_cold | 14.762 | 0.90906 | 1.3383 | 13.496 | 13.28 | 1.6321 | 1.3601 | 1.2975 |
| a_room | 14.888 | 0.86772 | 1.3422 | 13.582 | 13.436 | 1.0927 | 1.2338 | 1.3426 |
| a_hot | 15.099 | 0.80602 | 1.3457 | 13.733 | 13.673 | 0.43916 | 1.0479 | 1.3989 |
| b_cold | 15.224 | 0.88944 | 1.3179 | 13.942 | 13.619 | 2.3708 | 1.3216 | 1.2102 |
| b_room | 15.409 | 0.84608 | 1.3212 | 14.101 | 13.807 | 2.1356 | 1.1891 | 1.2075 |
| b_hot | 15.809 | 0.78172 | 1.3252 | 14.455 | 14.188 | 1.8795 | 1.0498 | 1.2648 |
| c_cold | 15.691 | 0.8925 | 1.4284 | 14.408 | 13.982 | 3.0463 | 1.2148 | 1.2976 |
| c_room | 15.749 | 0.84885 | 1.433 | 14.445 | 14.059 | 2.7421 | 1.0807 | 1.2576 |
| c_hot | 15.999 | 0.78408 | 1.4395 | 14.656 | 14.312 | 2.408 | 1.0605 | 1.2959 |
| d_cold | 15.38 | 0.90901 | 1.3844 | 14.043 | 13.844 | 1.4342 | 1.3151 | 1.2608 |
| d_room | 15.399 | 0.86735 | 1.3798 | 14.024 | 13.895 | 0.9302 | 1.2161 | 1.3095 |
| d_hot | 15.514 | 0.80536 | 1.3708 | 14.082 | 14.036 | 0.33044 | 1.1544 | 1.3704 |

### ac

| crossing | gain_db | s11_db | s11_ghz | s22_db | mu_min | mu_min_ghz |
|---|---|---|---|---|---|---|
| a_cold | 12.826 | -22.976 | 3 | -6.8745 | 2.1095 | 19.953 |
| a_room | 12.188 | -23.088 | 3 | -6.8296 | 2.0955 | 19.953 |
| a_hot | 11.308 | -23.056 | 3 | -6.7415 | 2.0693 | 19.953 |
| b_cold | 13.438 | -24.756 | 3 | -8.5562 | 2.5716 | 19.953 |
| b_room | 12.661 | -23.989 | 3 | -8.5007 | 2.5538 | 19.953 |
| b_hot | 11.68 | -23.059 | 3 | -8.3901 | 2.5193 | 19.953 |
| c_cold | 14.25 | -24.373 | 3 | -6.8712 | 2.139 | 19.953 |
| c_room | 13.489 | -24.673 | 3 | -6.8261 | 2.1266 | 19.953 |
| c_hot | 12.518 | -24.945 | 3 | -6.738 | 2.1027 | 19.953 |
| d_cold | 12.212 | -23.16 | 3 | -8.5592 | 2.5318 | 19.953 |
| d_room | 11.533 | -22.39 | 3 | -8.5037 | 2.513 | 19.953 |
| d_hot | 10.601 | -21.445 | 3 | -8.3931 | 2.4778 | 19.953 |

### twotone

| crossing | drive_dbm | transients | imd3_dbc | imd3_lower_dbc | imd3_upper_dbc | imd3_measured_dbc | pout_tone_dbm |
|---|---|---|---|---|---|---|---|
| a_cold | -17.558 | 2 | -39.251 | -39.27 | -39.251 | -39.283 | -5.0162 |
| a_room | -17.188 | 1 | -40.2 | -40.269 | -40.2 | -40.684 | -5.2421 |
| a_hot | -16.308 | 1 | -41.423 | -41.73 | -41.423 | -41.831 | -5.2039 |
| b_cold | -18.438 | 1 | -40.906 | -40.917 | -40.906 | -41.366 | -5.23 |
| b_room | -17.661 | 1 | -42.969 | -43.013 | -42.969 | -43.337 | -5.1837 |
| b_hot | -16.68 | 1 | -46.169 | -46.416 | -46.169 | -46.419 | -5.125 |
| c_cold | -19.25 | 1 | -41.691 | -41.695 | -41.691 | -42.107 | -5.208 |
| c_room | -18.489 | 1 | -43.286 | -43.316 | -43.286 | -43.635 | -5.1748 |
| c_hot | -17.518 | 1 | -45.852 | -46.046 | -45.852 | -46.108 | -5.1278 |
| d_cold | -16.94 | 2 | -39.159 | -39.177 | -39.159 | -39.193 | -5.0166 |
| d_room | -16.533 | 1 | -40.163 | -40.224 | -40.163 | -40.653 | -5.2447 |
| d_hot | -15.601 | 1 | -41.639 | -41.906 | -41.639 | -42.044 | -5.2025 |

### p1db

| crossing | steps | op1db_dbm | idd_ma | vce_peak_v | drive_1db_dbm | gain_small_db |
|---|---|---|---|---|---|---|
| a_cold | 7 | 4.874 | 18.944 | 1.3697 | -6.9414 | 12.815 |
| a_room | 7 | 5.0432 | 19.472 | 1.2564 | -6.1338 | 12.177 |
| a_hot | 6 | 5.0101 | 19.914 | 1.0953 | -5.2869 | 11.297 |
| b_cold | 9 | 6.3126 | 22.057 | 1.335 | -6.1141 | 13.427 |
| b_room | 9 | 6.6041 | 22.951 | 1.2179 | -5.0462 | 12.65 |
| b_hot | 7 | 6.6658 | 23.684 | 1.1063 | -4.0041 | 11.67 |
| c_cold | 8 | 5.9036 | 21.122 | 1.2363 | -7.336 | 14.24 |
| c_room | 7 | 6.0007 | 21.68 | 1.1211 | -6.4776 | 13.478 |
| c_hot | 7 | 5.9166 | 22.203 | 1.1333 | -5.591 | 12.508 |
| d_cold | 9 | 5.3979 | 20.56 | 1.3219 | -5.8032 | 12.201 |
| d_room | 9 | 5.904 | 21.514 | 1.2693 | -4.6181 | 11.522 |
| d_hot | 8 | 6.1462 | 22.268 | 1.213 | -3.4446 | 10.591 |

### startup

| crossing | settle_ns | vb_overshoot_pct | idd_peak_ma | ring_pct | vce_max_v |
|---|---|---|---|---|---|
| a_cold | 117.5 | 1.0757 | 17.448 | 0.0001 | 1.382 |
| a_room | 121.5 | 1.8098 | 18.832 | 0.0002 | 1.259 |
| a_hot | 127.5 | 2.7614 | 20.339 | 0.0001 | 1.0795 |
| b_cold | 112.5 | 0.4884 | 16.752 | 0.0006 | 1.3338 |
| b_room | 114.5 | 0.6364 | 17.107 | 0.0004 | 1.2012 |
| b_hot | 118.5 | 1.1249 | 18.151 | 0.0003 | 1.0498 |
| c_cold | 114.5 | 0.8608 | 18.096 | 0.0004 | 1.229 |
| c_room | 117.5 | 1.4402 | 19.206 | 0.0004 | 1.0945 |
| c_hot | 122.5 | 2.5555 | 21.266 | 0.0003 | 1.0605 |
| d_cold | 111.5 | 0.5271 | 16.866 | 0.0006 | 1.3263 |
| d_room | 113.5 | 0.7988 | 17.203 | 0.0002 | 1.2161 |
| d_hot | 117.5 | 1.5793 | 18.483 | 0.0004 | 1.1544 |

### loop

| crossing | replica_ma | follower_ma | pull_down_ma | collector_node_kohm | pm_deg | gm_db | ugf_mhz |
|---|---|---|---|---|---|---|---|
| a_cold | 0.41563 | 0.51977 | 0.50182 | 4.6787 | 66.641 | 59.672 | 84.3 |
| a_room | 0.42091 | 0.53105 | 0.5019 | 6.1293 | 66.447 | 59.268 | 78.167 |
| a_hot | 0.42893 | 0.54963 | 0.50361 | 9.4185 | 66.399 | 58.934 | 70.213 |
| b_cold | 0.42579 | 0.50819 | 0.50264 | 6.6255 | 64.416 | 60.807 | 126.98 |
| b_room | 0.43178 | 0.51299 | 0.50394 | 9.5844 | 63.415 | 60.455 | 115.98 |
| b_hot | 0.44388 | 0.52533 | 0.51088 | 15.671 | 62.528 | 60.102 | 103.15 |
| c_cold | 0.43713 | 0.50884 | 0.50304 | 19.505 | 63.899 | 63.9 | 101.67 |
| c_room | 0.43968 | 0.51346 | 0.5041 | 26.278 | 63.254 | 63.441 | 92.843 |
| c_hot | 0.44774 | 0.52488 | 0.51013 | 38.372 | 62.735 | 63.034 | 82.447 |
| d_cold | 0.43329 | 0.52076 | 0.50203 | 15.909 | 62.762 | 57.127 | 108.9 |
| d_room | 0.43528 | 0.5328 | 0.50265 | 20.065 | 63.14 | 56.799 | 100.51 |
| d_hot | 0.44028 | 0.5521 | 0.50488 | 28.148 | 63.893 | 56.556 | 89.659 |

### cm and noise

| crossing | cm mu_min | cm mu_min_ghz | nf_db |
|---|---|---|---|
| a_cold | 1.2503 | 1.5136 | 4.7497 |
| a_room | 1.2389 | 1.5136 | 5.3709 |
| a_hot | 1.2261 | 1.5136 | 6.1728 |
| b_cold | 1.2481 | 1.6596 | 4.4952 |
| b_room | 1.2272 | 1.6596 | 5.1471 |
| b_hot | 1.2051 | 1.6596 | 5.9847 |
| c_cold | 1.2384 | 1.5136 | 4.1664 |
| c_room | 1.2218 | 1.5136 | 4.7838 |
| c_hot | 1.2048 | 1.5136 | 5.579 |
| d_cold | 1.2451 | 1.6596 | 5.0913 |
| d_room | 1.2305 | 1.6596 | 5.7448 |
| d_hot | 1.2141 | 1.6596 | 6.5878 |

The twotone bench ran a second transient at crossing_a_cold and crossing_d_cold, where the tones of the first landed more than 0.25 dB from -5 dBm. The ac gain that the twotone and p1db benches print is the ac bench's, so the tables leave it out.
