# Block benches at the corners and the crossings

These figures were written by `make blocks` on commit 785884a, with no uncommitted changes. runs/record_blocks.py tables the summary lines that `signoff sim` printed, one table a bench. The core is extracted from its layout and the other blocks are simulated from their schematics. The crossings are ss with bcs passives (ss_bcs), ff at 1.14 V and 85 C (ff_low_hot), sf and fs, and no row judges them.

## Runs

Each command ran with the core drawn by `make layout`. The time is the wall time of the whole command.

| Command | Minutes |
|---|---|
| `signoff sim signoff/lna.toml dac --samples 0 -j 2 --out build/blocks/lna_dac` | 0.2 |
| `signoff sim signoff/lna.toml bias -j 2 --out build/blocks/lna_bias` | 7.6 |
| `signoff sim signoff/lna.toml output -j 2 --out build/blocks/lna_output` | 6.0 |
| `signoff sim signoff/lna_core.toml core_gain -j 2 --out build/blocks/lna_core_core_gain` | 0.3 |
| `signoff sim runs/crossings.toml dac -j 2 --out build/blocks/crossings_dac` | 0.2 |
| `signoff sim runs/crossings.toml bias -j 2 --out build/blocks/crossings_bias` | 6.8 |
| `signoff sim runs/crossings.toml output -j 2 --out build/blocks/crossings_output` | 5.9 |
| `signoff sim runs/crossings.toml core_gain -j 2 --out build/blocks/crossings_core_gain` | 0.3 |
| `signoff sim runs/crossings.toml sparam -j 2 --out build/blocks/crossings_sparam` | 1.4 |

## dac

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| i3_code0_ma | 1.1295 | 1.0008 | 0.93993 | 1.298 | 1.1775 | 1.2784 | 1.1696 | 1.0953 |
| i3_code8_ma | 1.531 | 1.3567 | 1.2741 | 1.7596 | 1.5961 | 1.7329 | 1.5855 | 1.4847 |
| i3_code15_ma | 1.8824 | 1.668 | 1.5666 | 2.1634 | 1.9624 | 2.1305 | 1.9493 | 1.8254 |
| dac_error_pct | 7.8204e-05 | 0.00016039 | 1.2241e-05 | 5.8907e-05 | 1.0592e-05 | 0.0045449 | 5.34e-05 | 0.00018998 |
| dac_gm_ms | 8.6894 | 7.0626 | 8.0144 | 10.339 | 8.8121 | 8.6298 | 8.7397 | 8.6427 |
| dac_gout_ms | 0.73629 | 0.66113 | 0.63338 | 0.8266 | 0.74731 | 0.82016 | 0.75145 | 0.72043 |
| dac_hold_pct | 11.676 | 12.156 | 11.477 | 11.274 | 11.123 | 12.367 | 11.59 | 11.71 |
| dac_cout_ff | 55.584 | 56.183 | 55.868 | 55.419 | 55.929 | 55.249 | 55.967 | 55.206 |
| dac_pd_na | 13.799 | 32.395 | 0.64342 | 24.283 | 0.64343 | 610.47 | 10.625 | 26.902 |
| t_settle | 3.6724e-09 | 4.5258e-09 | 5.5695e-09 | 3.123e-09 | 4.3819e-09 | 3.4487e-09 | 3.6364e-09 | 3.6443e-09 |
| dac_settle_ns | 2.6224 | 3.4758 | 4.5195 | 2.073 | 3.3319 | 2.3987 | 2.5864 | 2.5943 |

## bias

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| t_pwr_n_fall | 1.2589e-08 | 1.59e-08 | 1.6137e-08 | 9.9348e-09 | 1.1545e-08 | 1.045e-08 | 1.3451e-08 | 1.1742e-08 |
| t_pwr_n_rise | 2.1768e-09 | 3.339e-09 | 3.2863e-09 | 1.4484e-09 | 2.7639e-09 | 1.797e-09 | 2.1635e-09 | 2.2019e-09 |
| v_nbias | 0.7584 | 0.79394 | 0.81852 | 0.72413 | 0.85672 | 0.69052 | 0.79574 | 0.72042 |
| v_vb4 | 0.82249 | 0.86963 | 0.87741 | 0.77806 | 0.91578 | 0.75794 | 0.86293 | 0.78136 |
| i_ref | 2.3497e-05 | 2.3708e-05 | 2.3997e-05 | 2.3164e-05 | 3.1166e-05 | 2.3854e-05 | 2.5111e-05 | 2.1943e-05 |
| i_nbias | 0.00049954 | 0.00047932 | 0.00047287 | 0.00052173 | 0.00059846 | 0.0005189 | 0.00052905 | 0.00047089 |
| i_bias | -0.00079107 | -0.00075805 | -0.00074967 | -0.00082737 | -0.00094875 | -0.00082126 | -0.00083765 | -0.00074581 |
| i_m4 | -0.0086469 | -0.0079029 | -0.0077457 | -0.0093808 | -0.0096312 | -0.0090962 | -0.0090155 | -0.0083026 |
| i_pd | 2.8986e-08 | 2.3573e-08 | 3.0388e-08 | 2.4186e-08 | 2.8457e-08 | -2.4285e-07 | 2.5878e-08 | 2.7057e-08 |
| t_pwr_n_fall_ns | 12.589 | 15.9 | 16.137 | 9.9348 | 11.545 | 10.45 | 13.451 | 11.742 |
| t_pwr_n_rise_ns | 2.1768 | 3.339 | 3.2863 | 1.4484 | 2.7639 | 1.797 | 2.1635 | 2.2019 |
| i_ref_ua | 23.497 | 23.708 | 23.997 | 23.164 | 31.166 | 23.854 | 25.111 | 21.943 |
| i_nbias_ua | 499.54 | 479.32 | 472.87 | 521.73 | 598.46 | 518.9 | 529.05 | 470.89 |
| i_bias_ua | 791.07 | 758.05 | 749.67 | 827.37 | 948.75 | 821.26 | 837.65 | 745.81 |
| i_m4_ma | 8.6469 | 7.9029 | 7.7457 | 9.3808 | 9.6312 | 9.0962 | 9.0155 | 8.3026 |
| i_pd_ua | -0.028986 | -0.023573 | -0.030388 | -0.024186 | -0.028457 | 0.24285 | -0.025878 | -0.027057 |
| t_nbias_ns | 8.683 | 15.496 | 6.468 | 10.887 | 10.143 | 11.831 | 5.596 | 9.094 |
| t_vb4_ns | 47.241 | 64.965 | 52.131 | 35.267 | 43.355 | 47.63 | 40.542 | 52.572 |

## output

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| i_m4_ma | 8.678 | 8.007 | 7.8225 | 9.3881 | 9.643 | 9.1084 | 9.0397 | 8.3401 |
| v_drain | 1.135 | 1.0799 | 1.0814 | 1.1898 | 1.0679 | 1.0718 | 1.1323 | 1.1375 |
| v_gate | 0.82261 | 0.87016 | 0.87769 | 0.77808 | 0.91581 | 0.75799 | 0.86302 | 0.78151 |
| gain_3g1_db | 3.0386 | 1.147 | 2.6907 | 4.4399 | 3.4455 | 2.6642 | 2.9778 | 3.0572 |
| gain_5g2_db | 7.7061 | 5.7577 | 7.4974 | 9.1768 | 8.145 | 7.2347 | 7.6377 | 7.7405 |
| gain_10g6_db | 7.2215 | 5.8788 | 6.5982 | 7.8682 | 6.9769 | 6.716 | 7.233 | 7.1507 |
| gain_spread_db | 16.275 | 16.198 | 16.431 | 16.241 | 16.384 | 15.904 | 16.406 | 16.169 |
| cin_max_ff | 809.57 | 774.85 | 834.52 | 847.17 | 852.81 | 786.46 | 816.93 | 806.01 |
| pout_tone_dbm | -4.933 | -6.871 | -5.511 | -3.522 | -4.905 | -5.408 | -5.016 | -4.89 |
| oip3_dbm | 10.671 | 8.392 | 8.751 | 12.392 | 9.291 | 10.13 | 10.405 | 10.899 |

## core_gain

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gain_xz_db | 6.6535 | 4.7502 | 5.8439 | 8.0989 | 6.3202 | 6.5353 | 6.9368 | 6.3917 |

## sparam

| Figure | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|
| z_dc_v | 0.27652 | 0.38277 | 0.3621 | 0.41829 |
| w_dc_v | 0.31039 | 0.56778 | 0.58288 | 0.50986 |
| x_dc_v | 0.3253 | 0.47718 | 0.48976 | 0.43715 |
| nbias_v | 0.85672 | 0.69052 | 0.79574 | 0.72042 |
| idd_ma | 19.198 | 19.043 | 18.695 | 17.021 |
