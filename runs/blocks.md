# Block benches at the corners and the crossings

These figures were written by `make blocks` on commit 51f7c37, with no uncommitted changes. runs/record_blocks.py tables the summary lines that `signoff sim` printed, one table a bench. The core is extracted from its layout and the other blocks are simulated from their schematics. The crossings are ss with bcs passives (ss_bcs), ff at 1.14 V and 85 C (ff_low_hot), sf and fs, and no row judges them.

## Runs

Each command ran with the core drawn by `make layout`. The time is the wall time of the whole command.

| Command | Minutes |
|---|---|
| `signoff sim signoff/lna.toml dac --samples 0 -j 2 --out build/blocks/lna_dac` | 0.2 |
| `signoff sim signoff/lna.toml bias -j 2 --out build/blocks/lna_bias` | 6.8 |
| `signoff sim signoff/lna.toml output -j 2 --out build/blocks/lna_output` | 6.7 |
| `signoff sim signoff/lna_core.toml core_gain -j 2 --out build/blocks/lna_core_core_gain` | 0.4 |
| `signoff sim runs/crossings.toml dac -j 2 --out build/blocks/crossings_dac` | 0.2 |
| `signoff sim runs/crossings.toml bias -j 2 --out build/blocks/crossings_bias` | 6.9 |
| `signoff sim runs/crossings.toml output -j 2 --out build/blocks/crossings_output` | 6.3 |
| `signoff sim runs/crossings.toml core_gain -j 2 --out build/blocks/crossings_core_gain` | 0.3 |
| `signoff sim runs/crossings.toml sparam -j 2 --out build/blocks/crossings_sparam` | 1.3 |

## dac

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| i3_code0_ma | 1.1405 | 1.0643 | 0.67831 | 1.3008 | 0.88742 | 1.7093 | 1.1347 | 1.1542 |
| i3_code8_ma | 1.5461 | 1.4427 | 0.91949 | 1.7633 | 1.2029 | 2.3171 | 1.5382 | 1.5646 |
| i3_code15_ma | 1.9009 | 1.7739 | 1.1305 | 2.168 | 1.479 | 2.8489 | 1.8912 | 1.9237 |
| dac_error_pct | 1.3889e-05 | 5.1747e-05 | 1.0132e-05 | 3.6942e-05 | 9.0057e-06 | 0.0011903 | 4.2363e-05 | 6.6936e-05 |
| dac_gm_ms | 8.8066 | 7.2253 | 6.8809 | 10.449 | 7.8443 | 9.4042 | 8.7055 | 8.9424 |
| dac_gout_ms | 0.88692 | 0.8314 | 0.55679 | 0.96663 | 0.67846 | 1.3104 | 0.86356 | 0.90252 |
| dac_hold_pct | 13.632 | 13.806 | 13.929 | 13.161 | 12.919 | 14.684 | 13.347 | 13.722 |
| dac_cout_ff | 50.696 | 51.732 | 50.899 | 50.088 | 51.053 | 50.676 | 51.15 | 50.26 |
| dac_pd_na | 8.7812 | 22.074 | 0.41997 | 17.993 | 0.41992 | 286.98 | 8.2175 | 14.496 |
| t_settle | 3.9209e-09 | 4.5084e-09 | 5.5205e-09 | 3.3751e-09 | 4.3199e-09 | 3.1554e-09 | 3.9037e-09 | 3.935e-09 |
| dac_settle_ns | 2.8709 | 3.4584 | 4.4705 | 2.3251 | 3.2699 | 2.1054 | 2.8537 | 2.885 |

## bias

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| t_pwr_n_fall | 1.2586e-08 | 1.5895e-08 | 1.6133e-08 | 9.9326e-09 | 1.1542e-08 | 1.0447e-08 | 1.3448e-08 | 1.1739e-08 |
| t_pwr_n_rise | 2.1734e-09 | 3.3338e-09 | 3.2816e-09 | 1.4463e-09 | 2.7601e-09 | 1.7945e-09 | 2.1604e-09 | 2.1981e-09 |
| v_nbias | 0.75872 | 0.80437 | 0.76913 | 0.72315 | 0.80756 | 0.75331 | 0.78829 | 0.7283 |
| v_vb4 | 0.82599 | 0.88651 | 0.81777 | 0.77964 | 0.85877 | 0.84363 | 0.85643 | 0.79463 |
| i_ref | 5.426e-05 | 5.5265e-05 | 3.6512e-05 | 5.614e-05 | 4.8421e-05 | 7.8869e-05 | 5.4941e-05 | 5.3601e-05 |
| i_nbias | 0.00050056 | 0.00050801 | 0.00033281 | 0.00051832 | 0.00043956 | 0.00072978 | 0.00050571 | 0.00049556 |
| i_bias | -0.00079141 | -0.00080174 | -0.00052719 | -0.00082053 | -0.00069627 | -0.0011511 | -0.00079953 | -0.00078351 |
| i_m4 | -0.0087908 | -0.0084485 | -0.0056035 | -0.009457 | -0.0073479 | -0.012433 | -0.0087685 | -0.0088366 |
| i_pd | 2.5074e-08 | 1.1852e-08 | 3.0052e-08 | 2.2722e-08 | 2.8222e-08 | -3.7137e-07 | 2.4274e-08 | 1.912e-08 |
| t_pwr_n_fall_ns | 12.586 | 15.895 | 16.133 | 9.9326 | 11.542 | 10.447 | 13.448 | 11.739 |
| t_pwr_n_rise_ns | 2.1734 | 3.3338 | 3.2816 | 1.4463 | 2.7601 | 1.7945 | 2.1604 | 2.1981 |
| i_ref_ua | 54.26 | 55.265 | 36.512 | 56.14 | 48.421 | 78.869 | 54.941 | 53.601 |
| i_nbias_ua | 500.56 | 508.01 | 332.81 | 518.32 | 439.56 | 729.78 | 505.71 | 495.56 |
| i_bias_ua | 791.41 | 801.74 | 527.19 | 820.53 | 696.27 | 1151.1 | 799.53 | 783.51 |
| i_m4_ma | 8.7908 | 8.4485 | 5.6035 | 9.457 | 7.3479 | 12.433 | 8.7685 | 8.8366 |
| i_pd_ua | -0.025074 | -0.011852 | -0.030052 | -0.022722 | -0.028222 | 0.37137 | -0.024274 | -0.01912 |
| t_nbias_ns | 13.39 | 20.785 | 18.548 | 15.831 | 13.715 | 22.744 | 12.738 | 13.855 |
| t_vb4_ns | 40.433 | 60.61 | 61.366 | 17.32 | 47.93 | 40.604 | 36.448 | 44.637 |

## output

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| i_m4_ma | 8.8138 | 8.5393 | 5.6899 | 9.4605 | 7.3613 | 12.442 | 8.7876 | 8.8642 |
| v_drain | 1.134 | 1.0759 | 1.0974 | 1.1893 | 1.085 | 1.0468 | 1.1342 | 1.1336 |
| v_gate | 0.82607 | 0.88695 | 0.81819 | 0.77965 | 0.85882 | 0.84366 | 0.8565 | 0.79473 |
| gain_3g1_db | 3.0861 | 1.2577 | 1.6733 | 4.4679 | 2.8087 | 3.2311 | 2.9021 | 3.2563 |
| gain_5g2_db | 7.7593 | 5.8969 | 6.3523 | 9.2076 | 7.3988 | 7.9288 | 7.5525 | 7.9599 |
| gain_10g6_db | 7.2583 | 5.9207 | 5.7739 | 7.8913 | 6.6158 | 6.8767 | 7.179 | 7.3136 |
| gain_spread_db | 16.301 | 16.289 | 15.883 | 16.257 | 15.983 | 16.323 | 16.365 | 16.277 |
| cin_max_ff | 812.36 | 786.11 | 781.13 | 848.8 | 806.07 | 841.2 | 812.63 | 816.26 |
| pout_tone_dbm | -4.885 | -6.749 | -6.528 | -3.494 | -5.552 | -4.842 | -5.093 | -4.689 |
| oip3_dbm | 10.694 | 8.511 | 8.209 | 12.399 | 8.784 | 10.461 | 10.353 | 10.991 |

## core_gain

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gain_xz_db | 6.7392 | 4.9243 | 4.6441 | 8.1794 | 5.7796 | 7.2468 | 6.8666 | 6.6393 |

## sparam

| Figure | ss_bcs | ff_low_hot | sf | fs |
|---|---|---|---|---|
| z_dc_v | 0.31519 | 0.33681 | 0.36765 | 0.41134 |
| w_dc_v | 0.39925 | 0.45793 | 0.59684 | 0.49432 |
| x_dc_v | 0.36631 | 0.42752 | 0.49609 | 0.43017 |
| nbias_v | 0.80756 | 0.75331 | 0.7883 | 0.7283 |
| idd_ma | 14.69 | 25.517 | 18.095 | 17.948 |
