# Crossings

Each block's shortest bench, run once outside CI at the crossings of the specification's ranges,
which are the corners of `signoff/crossings/ctdsm.toml`.
This file was written by `make crossings` from the runs in `build/crossings`; the limits and the status are
the sign-off command's own.

| Crossing | Bench | Row | Figure | Limit | Status |
|---|---|---|---|---|---|
| ff_cold_high_rc | duty | charge_duty | 0.0636 % | at most 0.5 | met on the schematic |
| ff_hot_low_vdd_high_rc | duty | charge_duty | 0.05395 % | at most 0.5 | met on the schematic |
| ff_hot_low_vdd_low_rc | duty | charge_duty | 0.06005 % | at most 0.5 | met on the schematic |
| fs_hot_low_vdd | duty | charge_duty | 0.04559 % | at most 0.5 | met on the schematic |
| sf_cold_low_vdd | duty | charge_duty | 0.04807 % | at most 0.5 | met on the schematic |
| ss_cold_high_vdd | duty | charge_duty | 0.05886 % | at most 0.5 | met on the schematic |
| ss_cold_low_rc | duty | charge_duty | 0.03901 % | at most 0.5 | met on the schematic |
| ss_hot_low_vdd | duty | charge_duty | 0.04049 % | at most 0.5 | met on the schematic |
| ff_cold_high_rc | noise | noise | 14.94 uVrms | at most 16 | met on the schematic |
| ff_hot_low_vdd_high_rc | noise | noise | 14.93 uVrms | at most 16 | met on the schematic |
| ff_hot_low_vdd_low_rc | noise | noise | 13.36 uVrms | at most 16 | met on the schematic |
| fs_hot_low_vdd | noise | noise | 13.34 uVrms | at most 16 | met on the schematic |
| sf_cold_low_vdd | noise | noise | 14.91 uVrms | at most 16 | met on the schematic |
| ss_cold_high_vdd | noise | noise | 14.91 uVrms | at most 16 | met on the schematic |
| ss_cold_low_rc | noise | noise | 13.33 uVrms | at most 16 | met on the schematic |
| ss_hot_low_vdd | noise | noise | 14.9 uVrms | at most 16 | met on the schematic |
| ff_cold_high_rc | stab1 | pm_int1_dm | 78.37 deg | at least 55 | met on the schematic |
| ff_cold_high_rc | stab1 | pm_int1_cm | 70.1 deg | at least 55 | met on the schematic |
| ff_hot_low_vdd_high_rc | stab1 | pm_int1_dm | 71.3 deg | at least 55 | met on the schematic |
| ff_hot_low_vdd_high_rc | stab1 | pm_int1_cm | 69.12 deg | at least 55 | met on the schematic |
| ff_hot_low_vdd_low_rc | stab1 | pm_int1_dm | 61.99 deg | at least 55 | met on the schematic |
| ff_hot_low_vdd_low_rc | stab1 | pm_int1_cm | 63.8 deg | at least 55 | met on the schematic |
| fs_hot_low_vdd | stab1 | pm_int1_dm | 61.1 deg | at least 55 | met on the schematic |
| fs_hot_low_vdd | stab1 | pm_int1_cm | 63.04 deg | at least 55 | met on the schematic |
| sf_cold_low_vdd | stab1 | pm_int1_dm | 78.23 deg | at least 55 | met on the schematic |
| sf_cold_low_vdd | stab1 | pm_int1_cm | 69.9 deg | at least 55 | met on the schematic |
| ss_cold_high_vdd | stab1 | pm_int1_dm | 77.17 deg | at least 55 | met on the schematic |
| ss_cold_high_vdd | stab1 | pm_int1_cm | 69.23 deg | at least 55 | met on the schematic |
| ss_cold_low_rc | stab1 | pm_int1_dm | 65.24 deg | at least 55 | met on the schematic |
| ss_cold_low_rc | stab1 | pm_int1_cm | 63.22 deg | at least 55 | met on the schematic |
| ss_hot_low_vdd | stab1 | pm_int1_dm | 70.7 deg | at least 55 | met on the schematic |
| ss_hot_low_vdd | stab1 | pm_int1_cm | 68.46 deg | at least 55 | met on the schematic |
| ff_cold_high_rc | stab2 | pm_int2_dm | 79.37 deg | at least 55 | met on the schematic |
| ff_cold_high_rc | stab2 | pm_int2_cm | 72.23 deg | at least 55 | met on the schematic |
| ff_hot_low_vdd_high_rc | stab2 | pm_int2_dm | 78.23 deg | at least 55 | met on the schematic |
| ff_hot_low_vdd_high_rc | stab2 | pm_int2_cm | 71.91 deg | at least 55 | met on the schematic |
| ff_hot_low_vdd_low_rc | stab2 | pm_int2_dm | 76.44 deg | at least 55 | met on the schematic |
| ff_hot_low_vdd_low_rc | stab2 | pm_int2_cm | 68.78 deg | at least 55 | met on the schematic |
| fs_hot_low_vdd | stab2 | pm_int2_dm | 75.64 deg | at least 55 | met on the schematic |
| fs_hot_low_vdd | stab2 | pm_int2_cm | 67.94 deg | at least 55 | met on the schematic |
| sf_cold_low_vdd | stab2 | pm_int2_dm | 79.25 deg | at least 55 | met on the schematic |
| sf_cold_low_vdd | stab2 | pm_int2_cm | 72.23 deg | at least 55 | met on the schematic |
| ss_cold_high_vdd | stab2 | pm_int2_dm | 78.6 deg | at least 55 | met on the schematic |
| ss_cold_high_vdd | stab2 | pm_int2_cm | 71.14 deg | at least 55 | met on the schematic |
| ss_cold_low_rc | stab2 | pm_int2_dm | 75.93 deg | at least 55 | met on the schematic |
| ss_cold_low_rc | stab2 | pm_int2_cm | 67.79 deg | at least 55 | met on the schematic |
| ss_hot_low_vdd | stab2 | pm_int2_dm | 77.6 deg | at least 55 | met on the schematic |
| ss_hot_low_vdd | stab2 | pm_int2_cm | 71.14 deg | at least 55 | met on the schematic |
| ff_cold_high_rc | trim | pw_trimmed | 1.41 % | at most 2 | met on the schematic |
| ff_cold_high_rc | trim | pw_untrimmed | 39.22 % | no limit | measured on the schematic (stretch) |
| ff_cold_high_rc | trim | pw_temp_drift | 4.594 % | no limit | measured on the schematic (stretch) |
| ff_cold_high_rc | trim | trim_range | 3 codes | at least 2 | met on the schematic |
| ff_hot_low_vdd_high_rc | trim | pw_trimmed | 1.41 % | at most 2 | met on the schematic |
| ff_hot_low_vdd_high_rc | trim | pw_untrimmed | 39.22 % | no limit | measured on the schematic (stretch) |
| ff_hot_low_vdd_high_rc | trim | pw_temp_drift | 4.594 % | no limit | measured on the schematic (stretch) |
| ff_hot_low_vdd_high_rc | trim | trim_range | 3 codes | at least 2 | met on the schematic |
| ff_hot_low_vdd_low_rc | trim | pw_trimmed | 1.062 % | at most 2 | met on the schematic |
| ff_hot_low_vdd_low_rc | trim | pw_untrimmed | 16.96 % | no limit | measured on the schematic (stretch) |
| ff_hot_low_vdd_low_rc | trim | pw_temp_drift | 4.356 % | no limit | measured on the schematic (stretch) |
| ff_hot_low_vdd_low_rc | trim | trim_range | 5 codes | at least 2 | met on the schematic |
| fs_hot_low_vdd | trim | pw_trimmed | 0.4347 % | at most 2 | met on the schematic |
| fs_hot_low_vdd | trim | pw_untrimmed | 17.59 % | no limit | measured on the schematic (stretch) |
| fs_hot_low_vdd | trim | pw_temp_drift | 4.332 % | no limit | measured on the schematic (stretch) |
| fs_hot_low_vdd | trim | trim_range | 4 codes | at least 2 | met on the schematic |
| sf_cold_low_vdd | trim | pw_trimmed | 1.552 % | at most 2 | met on the schematic |
| sf_cold_low_vdd | trim | pw_untrimmed | 37.75 % | no limit | measured on the schematic (stretch) |
| sf_cold_low_vdd | trim | pw_temp_drift | 4.435 % | no limit | measured on the schematic (stretch) |
| sf_cold_low_vdd | trim | trim_range | 4 codes | at least 2 | met on the schematic |
| ss_cold_high_vdd | trim | pw_trimmed | 0.8477 % | at most 2 | met on the schematic |
| ss_cold_high_vdd | trim | pw_untrimmed | 36.38 % | no limit | measured on the schematic (stretch) |
| ss_cold_high_vdd | trim | pw_temp_drift | 4.455 % | no limit | measured on the schematic (stretch) |
| ss_cold_high_vdd | trim | trim_range | 4 codes | at least 2 | met on the schematic |
| ss_cold_low_rc | trim | pw_trimmed | 0.7696 % | at most 2 | met on the schematic |
| ss_cold_low_rc | trim | pw_untrimmed | 18.37 % | no limit | measured on the schematic (stretch) |
| ss_cold_low_rc | trim | pw_temp_drift | 4.407 % | no limit | measured on the schematic (stretch) |
| ss_cold_low_rc | trim | trim_range | 3 codes | at least 2 | met on the schematic |
| ss_hot_low_vdd | trim | pw_trimmed | 0.8477 % | at most 2 | met on the schematic |
| ss_hot_low_vdd | trim | pw_untrimmed | 36.38 % | no limit | measured on the schematic (stretch) |
| ss_hot_low_vdd | trim | pw_temp_drift | 4.455 % | no limit | measured on the schematic (stretch) |
| ss_hot_low_vdd | trim | trim_range | 4 codes | at least 2 | met on the schematic |

Benches that bear no row print their figures only:

| Crossing | Bench | Figures |
|---|---|---|
| ff_cold_high_rc | bias | ib_ota1_0v5_ua 9.178, ib_ota1_1v0_ua 9.171, ib_ota2_0v5_ua 4.589, ib_ota2_1v0_ua 4.585, ib_flrz_0v5_ua 4.589, ib_flrz_1v0_ua 4.585, ib_dac_0v8_ua 31.95, ib_dac_1v6_ua 32.09, ib_ota1_droop_pct 0.1265, ib_ota2_droop_pct 0.1264, ib_flrz_droop_pct 0.1264, ib_dac_droop_pct -0.4656, ibias_ua 9.155, ibias_v 1.295, supply_current_ua 24.77, total_current_ua 33.93, ib_dac_error_0v8_pct -0.306, ib_dac_error_1v6_pct 0.1582, noise_frequency_khz 10, noise_ib_ota1_pa 1.55, noise_ib_ota2_pa 0.8586, noise_ib_flrz_pa 0.8586, noise_ib_dac_pa 2.229, noise_ibias_pa 0.3622, noise_ib_dac_1khz_pa 2.561 |
| ff_hot_low_vdd_high_rc | bias | ib_ota1_0v5_ua 8.041, ib_ota1_1v0_ua 8.033, ib_ota2_0v5_ua 4.02, ib_ota2_1v0_ua 4.016, ib_flrz_0v5_ua 4.02, ib_flrz_1v0_ua 4.016, ib_dac_0v8_ua 28.01, ib_dac_1v6_ua 28.15, ib_ota1_droop_pct 0.1827, ib_ota2_droop_pct 0.1827, ib_flrz_droop_pct 0.1827, ib_dac_droop_pct -0.4857, ibias_ua 8.023, ibias_v 1.15, supply_current_ua 21.65, total_current_ua 29.67, ib_dac_error_0v8_pct -0.2422, ib_dac_error_1v6_pct 0.2451, noise_frequency_khz 10, noise_ib_ota1_pa 1.743, noise_ib_ota2_pa 0.9639, noise_ib_flrz_pa 0.9639, noise_ib_dac_pa 2.541, noise_ibias_pa 0.3978, noise_ib_dac_1khz_pa 2.857 |
| ff_hot_low_vdd_low_rc | bias | ib_ota1_0v5_ua 10.74, ib_ota1_1v0_ua 10.73, ib_ota2_0v5_ua 5.368, ib_ota2_1v0_ua 5.363, ib_flrz_0v5_ua 5.368, ib_flrz_1v0_ua 5.363, ib_dac_0v8_ua 37.41, ib_dac_1v6_ua 37.59, ib_ota1_droop_pct 0.192, ib_ota2_droop_pct 0.192, ib_flrz_droop_pct 0.192, ib_dac_droop_pct -0.4739, ibias_ua 10.71, ibias_v 1.164, supply_current_ua 28.86, total_current_ua 39.58, ib_dac_error_0v8_pct -0.2406, ib_dac_error_1v6_pct 0.2292, noise_frequency_khz 10, noise_ib_ota1_pa 2.038, noise_ib_ota2_pa 1.127, noise_ib_flrz_pa 1.127, noise_ib_dac_pa 2.96, noise_ibias_pa 0.4597, noise_ib_dac_1khz_pa 3.421 |
| fs_hot_low_vdd | bias | ib_ota1_0v5_ua 10.86, ib_ota1_1v0_ua 10.85, ib_ota2_0v5_ua 5.43, ib_ota2_1v0_ua 5.425, ib_flrz_0v5_ua 5.43, ib_flrz_1v0_ua 5.425, ib_dac_0v8_ua 37.7, ib_dac_1v6_ua 37.87, ib_ota1_droop_pct 0.1641, ib_ota2_droop_pct 0.1641, ib_flrz_droop_pct 0.1641, ib_dac_droop_pct -0.4731, ibias_ua 10.8, ibias_v 1.204, supply_current_ua 29.31, total_current_ua 40.11, ib_dac_error_0v8_pct -0.2652, ib_dac_error_1v6_pct 0.2074, noise_frequency_khz 10, noise_ib_ota1_pa 2.024, noise_ib_ota2_pa 1.122, noise_ib_flrz_pa 1.122, noise_ib_dac_pa 2.975, noise_ibias_pa 0.4615, noise_ib_dac_1khz_pa 3.443 |
| sf_cold_low_vdd | bias | ib_ota1_0v5_ua 9.214, ib_ota1_1v0_ua 9.203, ib_ota2_0v5_ua 4.607, ib_ota2_1v0_ua 4.602, ib_flrz_0v5_ua 4.607, ib_flrz_1v0_ua 4.602, ib_dac_0v8_ua 32.2, ib_dac_1v6_ua 32.35, ib_ota1_droop_pct 0.201, ib_ota2_droop_pct 0.2011, ib_flrz_droop_pct 0.2011, ib_dac_droop_pct -0.4653, ibias_ua 9.227, ibias_v 1.281, supply_current_ua 23.9, total_current_ua 33.12, ib_dac_error_0v8_pct -0.2998, ib_dac_error_1v6_pct 0.1657, noise_frequency_khz 10, noise_ib_ota1_pa 1.551, noise_ib_ota2_pa 0.8592, noise_ib_flrz_pa 0.8592, noise_ib_dac_pa 2.241, noise_ibias_pa 0.3636, noise_ib_dac_1khz_pa 2.577 |
| ss_cold_high_vdd | bias | ib_ota1_0v5_ua 9.32, ib_ota1_1v0_ua 9.313, ib_ota2_0v5_ua 4.66, ib_ota2_1v0_ua 4.656, ib_flrz_0v5_ua 4.66, ib_flrz_1v0_ua 4.656, ib_dac_0v8_ua 32.44, ib_dac_1v6_ua 32.59, ib_ota1_droop_pct 0.1231, ib_ota2_droop_pct 0.1231, ib_flrz_droop_pct 0.1231, ib_dac_droop_pct -0.4647, ibias_ua 9.299, ibias_v 1.32, supply_current_ua 25.17, total_current_ua 34.47, ib_dac_error_0v8_pct -0.3195, ib_dac_error_1v6_pct 0.1449, noise_frequency_khz 10, noise_ib_ota1_pa 1.559, noise_ib_ota2_pa 0.8632, noise_ib_flrz_pa 0.8632, noise_ib_dac_pa 2.253, noise_ibias_pa 0.365, noise_ib_dac_1khz_pa 2.593 |
| ss_cold_low_rc | bias | ib_ota1_0v5_ua 12.4, ib_ota1_1v0_ua 12.39, ib_ota2_0v5_ua 6.201, ib_ota2_1v0_ua 6.197, ib_flrz_0v5_ua 6.201, ib_flrz_1v0_ua 6.197, ib_dac_0v8_ua 43.27, ib_dac_1v6_ua 43.53, ib_ota1_droop_pct 0.183, ib_ota2_droop_pct 0.183, ib_flrz_droop_pct 0.183, ib_dac_droop_pct -0.4543, ibias_ua 12.42, ibias_v 1.331, supply_current_ua 32.38, total_current_ua 44.8, ib_dac_error_0v8_pct -0.4495, ib_dac_error_1v6_pct 0.1351, noise_frequency_khz 10, noise_ib_ota1_pa 1.83, noise_ib_ota2_pa 1.014, noise_ib_flrz_pa 1.014, noise_ib_dac_pa 2.627, noise_ibias_pa 0.4218, noise_ib_dac_1khz_pa 3.128 |
| ss_hot_low_vdd | bias | ib_ota1_0v5_ua 8.163, ib_ota1_1v0_ua 8.156, ib_ota2_0v5_ua 4.082, ib_ota2_1v0_ua 4.078, ib_flrz_0v5_ua 4.082, ib_flrz_1v0_ua 4.078, ib_dac_0v8_ua 28.45, ib_dac_1v6_ua 28.59, ib_ota1_droop_pct 0.1631, ib_ota2_droop_pct 0.1631, ib_flrz_droop_pct 0.1631, ib_dac_droop_pct -0.4846, ibias_ua 8.149, ibias_v 1.176, supply_current_ua 21.98, total_current_ua 30.13, ib_dac_error_0v8_pct -0.2485, ib_dac_error_1v6_pct 0.2303, noise_frequency_khz 10, noise_ib_ota1_pa 1.755, noise_ib_ota2_pa 0.9701, noise_ib_flrz_pa 0.9701, noise_ib_dac_pa 2.568, noise_ibias_pa 0.4009, noise_ib_dac_1khz_pa 2.893 |
| ff_cold_high_rc | quantizer | delay_p1mv 0.7972, delay_n1mv 0.67, delay_p100mv 0.589, delay_n100mv 0.4641, d_droop_mv 0.5472, kickback_diff_mv 6.996, kickback_cm_mv 14.2, supply_current_ua 1.169 |
| ff_hot_low_vdd_high_rc | quantizer | delay_p1mv 0.9266, delay_n1mv 0.7976, delay_p100mv 0.7108, delay_n100mv 0.5828, d_droop_mv 0.8372, kickback_diff_mv 5.296, kickback_cm_mv 15.8, supply_current_ua 1.272 |
| ff_hot_low_vdd_low_rc | quantizer | delay_p1mv 0.926, delay_n1mv 0.7971, delay_p100mv 0.7101, delay_n100mv 0.5823, d_droop_mv 0.846, kickback_diff_mv 4.007, kickback_cm_mv 12.37, supply_current_ua 1.272 |
| fs_hot_low_vdd | quantizer | delay_p1mv 1.339, delay_n1mv 1.225, delay_p100mv 0.9508, delay_n100mv 0.8391, d_droop_mv 1.004, kickback_diff_mv 3.295, kickback_cm_mv 8.646, supply_current_ua 1.169 |
| sf_cold_low_vdd | quantizer | delay_p1mv 1.207, delay_n1mv 0.9635, delay_p100mv 0.8995, delay_n100mv 0.6578, d_droop_mv 0.719, kickback_diff_mv 5.383, kickback_cm_mv 15.89, supply_current_ua 0.9294 |
| ss_cold_high_vdd | quantizer | delay_p1mv 1.38, delay_n1mv 1.23, delay_p100mv 0.9442, delay_n100mv 0.7972, d_droop_mv 0.6963, kickback_diff_mv 4.751, kickback_cm_mv 11.4, supply_current_ua 1.156 |
| ss_cold_low_rc | quantizer | delay_p1mv 1.842, delay_n1mv 1.612, delay_p100mv 1.221, delay_n100mv 0.9929, d_droop_mv 0.6127, kickback_diff_mv 2.721, kickback_cm_mv 8.003, supply_current_ua 0.9354 |
| ss_hot_low_vdd | quantizer | delay_p1mv 1.408, delay_n1mv 1.245, delay_p100mv 1.073, delay_n100mv 0.9103, d_droop_mv 0.7681, kickback_diff_mv 3.437, kickback_cm_mv 11.93, supply_current_ua 0.9726 |
