Crossing runs
=============

Each block bench runs once at the crossings of the specification's ranges: slow and
cold (the sign-off corner ss_cold) and three that the sign-off corners leave out. The
corners are defined in crossings/readout.toml. This page is written by tools/crossings.py
(make crossings) from the runs kept in build/crossings, on 2026-12-21.

Corners
-------

- ``ss_cold``: slow and cold: ss, -5 C, 3.135 V, worst-case passives
- ``fast_hot_low``: fast and hot at the low supply: ff, 70 C, 3.135 V, best-case passives
- ``slow_best_passives``: ss MOS with best-case resistors and capacitors, 27 C, 3.3 V
- ``fast_worst_passives``: ff MOS with worst-case resistors and capacitors, 27 C, 3.3 V

Results
-------

settle at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml settle --corner ss_cold`` (exit 0, 913 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    settle ss_cold: p2_rise_held=4.2002e-06, p2_fall_held=5.2002e-06, p1_rise_held=5.2127e-06, p1_fall_held=6.2127e-06, p1_fall_full=1.07e-05, p1_fall_dark=1.095e-05, lag_rise_full=2.9786e-09, lag_fall_full=2.3048e-09, lag_rise_dark=2.9783e-09, lag_fall_dark=2.3045e-09, pga_cm_start=19.389, sha_cm_start=52.845, vcm_start=1.2338, vcm_end=1.2174, ib_pga_start=0.8634, ib_pga_end=0.86344, ib_sha_start=0.86193, ib_sha_end=0.86313, ib_pga_drift_mv=0.0383, ib_sha_drift_mv=1.1923, swing_held=0.49975, swing_product=0.49975, swing_mismatch_mv=-0.0003, pga_cm_held=1.2533, sha_cm_held=4.8641, settle_pga_ns=80.289, settle_sha_ns=29.88, settle_ns=80.289, error_full_mv=-0.12804, error_dark_mv=-0.001011 and 6 more
    row settling, met on the schematic: 80.2887 ns (at most 110) at ss_cold
    row edge_error, met on the schematic: 0.128036 mV (at most 1) at ss_cold
    row far_lag, met on the schematic: 2.97857 ns (at most 5) at ss_cold

settle at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml settle --corner fast_hot_low`` (exit 0, 919 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    settle fast_hot_low: p2_rise_held=4.2001e-06, p2_fall_held=5.2001e-06, p1_rise_held=5.2126e-06, p1_fall_held=6.2126e-06, p1_fall_full=1.07e-05, p1_fall_dark=1.095e-05, lag_rise_full=2.5049e-09, lag_fall_full=1.8718e-09, lag_rise_dark=2.5036e-09, lag_fall_dark=1.8718e-09, pga_cm_start=21.379, sha_cm_start=58.264, vcm_start=1.2334, vcm_end=1.216, ib_pga_start=0.71884, ib_pga_end=0.71879, ib_sha_start=0.7173, ib_sha_end=0.71855, ib_pga_drift_mv=-0.0485, ib_sha_drift_mv=1.2515, swing_held=0.49964, swing_product=0.49964, swing_mismatch_mv=-0.0063, pga_cm_held=1.2558, sha_cm_held=7.4028, settle_pga_ns=72.747, settle_sha_ns=24.565, settle_ns=72.747, error_full_mv=-0.13129, error_dark_mv=-0.11688 and 6 more
    row settling, met on the schematic: 72.7469 ns (at most 110) at fast_hot_low
    row edge_error, met on the schematic: 0.131293 mV (at most 1) at fast_hot_low
    row far_lag, met on the schematic: 2.50487 ns (at most 5) at fast_hot_low

settle at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml settle --corner slow_best_passives`` (exit 0, 792 s wall; commit 99db4d8 with uncommitted changes, 2026-12-21)

::

    settle slow_best_passives: p2_rise_held=4.2001e-06, p2_fall_held=5.2001e-06, p1_rise_held=5.2126e-06, p1_fall_held=6.2126e-06, p1_fall_full=1.07e-05, p1_fall_dark=1.095e-05, lag_rise_full=2.6872e-09, lag_fall_full=1.9937e-09, lag_rise_dark=2.6867e-09, lag_fall_dark=1.9938e-09, pga_cm_start=23.933, sha_cm_start=21.003, vcm_start=1.2986, vcm_end=1.2802, ib_pga_start=0.84558, ib_pga_end=0.84554, ib_sha_start=0.84558, ib_sha_end=0.84535, ib_pga_drift_mv=-0.039, ib_sha_drift_mv=-0.2307, swing_held=0.49966, swing_product=0.49966, swing_mismatch_mv=-0.0009, pga_cm_held=1.3233, sha_cm_held=6.0326, settle_pga_ns=66.313, settle_sha_ns=23.817, settle_ns=66.313, error_full_mv=-0.17134, error_dark_mv=-0.13668 and 6 more
    row settling, met on the schematic: 66.313 ns (at most 110) at slow_best_passives
    row edge_error, met on the schematic: 0.171337 mV (at most 1) at slow_best_passives
    row far_lag, met on the schematic: 2.6872 ns (at most 5) at slow_best_passives

settle at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml settle --corner fast_worst_passives`` (exit 0, 728 s wall; commit 99db4d8 with uncommitted changes, 2026-12-21)

::

    settle fast_worst_passives: p2_rise_held=4.2001e-06, p2_fall_held=5.2001e-06, p1_rise_held=5.2126e-06, p1_fall_held=6.2126e-06, p1_fall_full=1.07e-05, p1_fall_dark=1.095e-05, lag_rise_full=2.322e-09, lag_fall_full=1.7354e-09, lag_rise_dark=2.3215e-09, lag_fall_dark=1.7355e-09, pga_cm_start=20.359, sha_cm_start=40.007, vcm_start=1.2984, vcm_end=1.2817, ib_pga_start=0.74502, ib_pga_end=0.74491, ib_sha_start=0.74422, ib_sha_end=0.74443, ib_pga_drift_mv=-0.1107, ib_sha_drift_mv=0.2188, swing_held=0.49971, swing_product=0.49971, swing_mismatch_mv=-0.0034, pga_cm_held=1.3197, sha_cm_held=8.2208, settle_pga_ns=82.666, settle_sha_ns=25.216, settle_ns=82.666, error_full_mv=-0.14125, error_dark_mv=-0.059254 and 6 more
    row settling, met on the schematic: 82.666 ns (at most 110) at fast_worst_passives
    row edge_error, met on the schematic: 0.141255 mV (at most 1) at fast_worst_passives
    row far_lag, met on the schematic: 2.32203 ns (at most 5) at fast_worst_passives

loops at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml loops --corner ss_cold`` (exit 0, 224 s wall; commit e679c0b with uncommitted changes, 2026-12-21)

::

    loops ss_cold: dc_pga_cm_err_mv=9.157, dc_sha_cm_err_mv=9.1492, vcm_v=1.2333, vdda_v=3.1337, idd_ma=2.649, column_switch_v=3.1337, pm_pga_column_deg=87.341, ugf_pga_column_mhz=75.759, pm_pga_idle_deg=85.144, ugf_pga_idle_mhz=70.153, pm_pga_reset_deg=71.526, ugf_pga_reset_mhz=114.94, pm_sha_amplify_deg=77.749, ugf_sha_amplify_mhz=117.08, pm_sha_track_deg=74.313, ugf_sha_track_mhz=103.06, pm_cmfb_pga_gain05_deg=100.04, ugf_cmfb_pga_gain05_mhz=13.072, pm_cmfb_pga_gain1_deg=99.412, ugf_cmfb_pga_gain1_mhz=16.8, pm_cmfb_pga_gain15_deg=98.893, ugf_cmfb_pga_gain15_mhz=19.81, pm_cmfb_pga_gain2_deg=98.393, ugf_cmfb_pga_gain2_mhz=22.267, pm_cmfb_sha_deg=112.23, ugf_cmfb_sha_mhz=31.662, pm_pga_deg=85.144, pm_sha_deg=74.313, pm_cmfb_deg=98.393
    row pm_pga, met on the schematic: 85.1435 deg (at least 55) at ss_cold
    row pm_sha, met on the schematic: 74.3126 deg (at least 55) at ss_cold
    row pm_cmfb, met on the schematic: 98.3926 deg (at least 55) at ss_cold
    row pm_pga_reset, met on the schematic: 71.5256 deg (at least 55) at ss_cold

loops at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml loops --corner fast_hot_low`` (exit 0, 162 s wall; commit 44cfe00, 2026-12-21)

::

    loops fast_hot_low: dc_pga_cm_err_mv=12.386, dc_sha_cm_err_mv=11.02, vcm_v=1.2333, vdda_v=3.1337, idd_ma=2.6729, column_switch_v=3.1337, pm_pga_column_deg=90.566, ugf_pga_column_mhz=1.1542, pm_pga_idle_deg=91.339, ugf_pga_idle_mhz=0.29378, pm_pga_reset_deg=69.909, ugf_pga_reset_mhz=99.539, pm_sha_amplify_deg=80.339, ugf_sha_amplify_mhz=92.808, pm_sha_track_deg=66.68, ugf_sha_track_mhz=104.29, pm_cmfb_pga_gain05_deg=93.946, ugf_cmfb_pga_gain05_mhz=12.933, pm_cmfb_pga_gain1_deg=94.406, ugf_cmfb_pga_gain1_mhz=16.829, pm_cmfb_pga_gain15_deg=94.47, ugf_cmfb_pga_gain15_mhz=19.799, pm_cmfb_pga_gain2_deg=94.406, ugf_cmfb_pga_gain2_mhz=22.136, pm_cmfb_sha_deg=109.14, ugf_cmfb_sha_mhz=28.051, pm_pga_deg=90.566, pm_sha_deg=66.68, pm_cmfb_deg=93.946
    row pm_pga, met on the schematic: 90.5662 deg (at least 55) at fast_hot_low
    row pm_sha, met on the schematic: 66.6804 deg (at least 55) at fast_hot_low
    row pm_cmfb, met on the schematic: 93.9462 deg (at least 55) at fast_hot_low
    row pm_pga_reset, met on the schematic: 69.9091 deg (at least 55) at fast_hot_low

loops at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml loops --corner slow_best_passives`` (exit 0, 168 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    loops slow_best_passives: dc_pga_cm_err_mv=11.553, dc_sha_cm_err_mv=11.568, vcm_v=1.2983, vdda_v=3.2987, idd_ma=2.6571, column_switch_v=3.2987, pm_pga_column_deg=86.662, ugf_pga_column_mhz=70.144, pm_pga_idle_deg=81.004, ugf_pga_idle_mhz=66.989, pm_pga_reset_deg=69.438, ugf_pga_reset_mhz=103.97, pm_sha_amplify_deg=78.219, ugf_sha_amplify_mhz=103.81, pm_sha_track_deg=68.609, ugf_sha_track_mhz=108.59, pm_cmfb_pga_gain05_deg=99.678, ugf_cmfb_pga_gain05_mhz=12.407, pm_cmfb_pga_gain1_deg=99.1, ugf_cmfb_pga_gain1_mhz=16.073, pm_cmfb_pga_gain15_deg=98.63, ugf_cmfb_pga_gain15_mhz=19.023, pm_cmfb_pga_gain2_deg=98.183, ugf_cmfb_pga_gain2_mhz=21.44, pm_cmfb_sha_deg=109.81, ugf_cmfb_sha_mhz=29.9, pm_pga_deg=81.004, pm_sha_deg=68.609, pm_cmfb_deg=98.183
    row pm_pga, met on the schematic: 81.0035 deg (at least 55) at slow_best_passives
    row pm_sha, met on the schematic: 68.6085 deg (at least 55) at slow_best_passives
    row pm_cmfb, met on the schematic: 98.1829 deg (at least 55) at slow_best_passives
    row pm_pga_reset, met on the schematic: 69.4384 deg (at least 55) at slow_best_passives

loops at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml loops --corner fast_worst_passives`` (exit 0, 163 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    loops fast_worst_passives: dc_pga_cm_err_mv=11.29, dc_sha_cm_err_mv=11.184, vcm_v=1.2982, vdda_v=3.2987, idd_ma=2.6881, column_switch_v=3.2987, pm_pga_column_deg=87.307, ugf_pga_column_mhz=75.674, pm_pga_idle_deg=85.513, ugf_pga_idle_mhz=69.452, pm_pga_reset_deg=70.347, ugf_pga_reset_mhz=115.71, pm_sha_amplify_deg=81.433, ugf_sha_amplify_mhz=101.81, pm_sha_track_deg=73.379, ugf_sha_track_mhz=96.892, pm_cmfb_pga_gain05_deg=99.867, ugf_cmfb_pga_gain05_mhz=12.295, pm_cmfb_pga_gain1_deg=99.243, ugf_cmfb_pga_gain1_mhz=15.93, pm_cmfb_pga_gain15_deg=98.729, ugf_cmfb_pga_gain15_mhz=18.83, pm_cmfb_pga_gain2_deg=98.251, ugf_cmfb_pga_gain2_mhz=21.198, pm_cmfb_sha_deg=109.57, ugf_cmfb_sha_mhz=29.494, pm_pga_deg=85.513, pm_sha_deg=73.379, pm_cmfb_deg=98.251
    row pm_pga, met on the schematic: 85.5125 deg (at least 55) at fast_worst_passives
    row pm_sha, met on the schematic: 73.379 deg (at least 55) at fast_worst_passives
    row pm_cmfb, met on the schematic: 98.2505 deg (at least 55) at fast_worst_passives
    row pm_pga_reset, met on the schematic: 70.3466 deg (at least 55) at fast_worst_passives

gains at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml gains --corner ss_cold`` (exit 0, 672 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    gains ss_cold: vo=-0.90513..0.9961, vin=0.1..1.6, gain_code0_low=1.0022, gain_code1_low=2.004, gain_code2_low=3.0035, gain_code3_low=4.0044, ratio_error_low_pct=0.10996, gain_code0_full=0.99984, gain_code1_full=2.001, gain_code2_full=3.0027, gain_code3_full=4.0038, ratio_error_full_pct=0.11018, ratio_error_pct=0.11018
    row gain_ratio, met on the schematic: 0.11018 % (at most 0.5) at ss_cold

gains at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml gains --corner fast_hot_low`` (exit 0, 579 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    gains fast_hot_low: vo=-0.90736..0.99408, vin=0.1..1.6, gain_code0_low=1.0013, gain_code1_low=2.0032, gain_code2_low=3.0059, gain_code3_low=4.0066, ratio_error_low_pct=0.068357, gain_code0_full=1.0005, gain_code1_full=2.0018, gain_code2_full=3.0035, gain_code3_full=4.0048, ratio_error_full_pct=0.067489, ratio_error_pct=0.068357
    row gain_ratio, met on the schematic: 0.0683572 % (at most 0.5) at fast_hot_low

gains at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml gains --corner slow_best_passives`` (exit 0, 450 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    gains slow_best_passives: vo=-0.9063..0.99387, vin=0.1..1.6, gain_code0_low=1.0016, gain_code1_low=2.0029, gain_code2_low=3.0024, gain_code3_low=4.0028, ratio_error_low_pct=0.085607, gain_code0_full=0.99926, gain_code1_full=2.0001, gain_code2_full=3.0013, gain_code3_full=4.0022, ratio_error_full_pct=0.12844, ratio_error_pct=0.12844
    row gain_ratio, met on the schematic: 0.128437 % (at most 0.5) at slow_best_passives

gains at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml gains --corner fast_worst_passives`` (exit 0, 523 s wall; commit 99db4d8, 2026-12-21)

::

    gains fast_worst_passives: vo=-0.9062..0.99667, vin=0.1..1.6, gain_code0_low=1.002, gain_code1_low=2.0045, gain_code2_low=3.0079, gain_code3_low=4.0094, ratio_error_low_pct=0.064982, gain_code0_full=1.0013, gain_code1_full=2.0032, gain_code2_full=3.0055, gain_code3_full=4.0076, ratio_error_full_pct=0.063807, ratio_error_pct=0.064982
    row gain_ratio, met on the schematic: 0.0649824 % (at most 0.5) at fast_worst_passives

noise at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml noise --corner ss_cold`` (exit 0, 343 s wall; commit 44cfe00, 2026-12-21)

::

    noise ss_cold temp=70: column_v=1.651, poly_ktc_ratio=0.99008, mos_ktc_ratio=1.0028, follower_gain=0.79265, chs_noise_uv=97.881, pixel_cap_pf=4.9624, pixel_reset_ktc_ratio=1.0431, bus_noise_uv=49.427, adc_noise_uv=124.88, bus_a=1.6078e-12, held_a=2.671e-13, pga_a=-0.00022237, sha_a=-1.0002, bus_b=-0.0016686, pga_b=-0.0075871, sha_b=-1.0149, bus_offset_mv=-1.6686, bus_gain=4.4138, sha_gain=1.9976, held_c=0.01, pga_c=-0.020183, held_step_mv=10, pga_gain=1.9961, sha_sample_noise_uv=184.08, chain_gain=3.1606, noise_pixel_reset_signal_uv=30.898, noise_pixel_reset_reference_uv=30.898, noise_column_sample_uv=110.85, noise_pga_reset_uv=137.88, noise_pga_transfer_uv=116.34 and 4 more
    row read_noise, met on the schematic: 219.789 uV rms (at most 400) at ss_cold temp=70
    row read_noise_stretch, met on the schematic: 219.789 uV rms (at most 250) at ss_cold temp=70

noise at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml noise --corner fast_hot_low`` (exit 0, 263 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    noise fast_hot_low temp=70: column_v=1.7662, poly_ktc_ratio=0.99007, mos_ktc_ratio=1.0027, follower_gain=0.80445, chs_noise_uv=95.042, pixel_cap_pf=4.9622, pixel_reset_ktc_ratio=1.0386, bus_noise_uv=54.913, adc_noise_uv=150.93, bus_a=-1.1757e-13, held_a=2.0281e-13, pga_a=-0.00035167, sha_a=-1.0004, bus_b=-0.0015843, pga_b=-0.008022, sha_b=-1.0158, bus_offset_mv=-1.5843, bus_gain=4.8415, sha_gain=1.9979, held_c=0.0099998, pga_c=-0.020267, held_step_mv=9.9998, pga_gain=1.9916, sha_sample_noise_uv=208.21, chain_gain=3.201, noise_pixel_reset_signal_uv=30.899, noise_pixel_reset_reference_uv=30.899, noise_column_sample_uv=112.27, noise_pga_reset_uv=165.94, noise_pga_transfer_uv=129.96 and 4 more
    row read_noise, met on the schematic: 247.312 uV rms (at most 400) at fast_hot_low temp=70
    row read_noise_stretch, met on the schematic: 247.312 uV rms (at most 250) at fast_hot_low temp=70

noise at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml noise --corner slow_best_passives`` (exit 0, 246 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    noise slow_best_passives temp=70: column_v=1.6601, poly_ktc_ratio=0.99007, mos_ktc_ratio=1.0023, follower_gain=0.81723, chs_noise_uv=101.91, pixel_cap_pf=4.9624, pixel_reset_ktc_ratio=1.0431, bus_noise_uv=55.034, adc_noise_uv=147.23, bus_a=-1.4701e-13, held_a=3.167e-13, pga_a=-0.00033013, sha_a=-1.0004, bus_b=-0.0016539, pga_b=-0.0083096, sha_b=-1.0164, bus_offset_mv=-1.6539, bus_gain=4.8247, sha_gain=1.9975, held_c=0.01, pga_c=-0.020269, held_step_mv=10, pga_gain=1.9939, sha_sample_noise_uv=205.47, chain_gain=3.2549, noise_pixel_reset_signal_uv=30.898, noise_pixel_reset_reference_uv=30.898, noise_column_sample_uv=115.46, noise_pga_reset_uv=162.95, noise_pga_transfer_uv=126.09 and 4 more
    row read_noise, met on the schematic: 244.415 uV rms (at most 400) at slow_best_passives temp=70
    row read_noise_stretch, met on the schematic: 244.415 uV rms (at most 250) at slow_best_passives temp=70

noise at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml noise --corner fast_worst_passives`` (exit 0, 263 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    noise fast_worst_passives temp=70: column_v=1.775, poly_ktc_ratio=0.99008, mos_ktc_ratio=1.0021, follower_gain=0.82807, chs_noise_uv=93.975, pixel_cap_pf=4.9622, pixel_reset_ktc_ratio=1.0386, bus_noise_uv=49.275, adc_noise_uv=128.92, bus_a=6.5246e-13, held_a=2.5083e-13, pga_a=-0.00025706, sha_a=-1.0003, bus_b=-0.0015681, pga_b=-0.0071799, sha_b=-1.0142, bus_offset_mv=-1.5681, bus_gain=4.4149, sha_gain=1.9989, held_c=0.0099996, pga_c=-0.020206, held_step_mv=9.9996, pga_gain=1.9949, sha_sample_noise_uv=186.32, chain_gain=3.302, noise_pixel_reset_signal_uv=30.899, noise_pixel_reset_reference_uv=30.899, noise_column_sample_uv=103.78, noise_pga_reset_uv=131.69, noise_pga_transfer_uv=112.79 and 4 more
    row read_noise, met on the schematic: 210.399 uV rms (at most 400) at fast_worst_passives temp=70
    row read_noise_stretch, met on the schematic: 210.399 uV rms (at most 250) at fast_worst_passives temp=70

startup at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml startup --corner ss_cold`` (exit 0, 698 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    startup ss_cold: ready_us=7.1302, vrst_peak_ma=2.4473e-05, reft_peak_ma=0.95536, refb_peak_ma=1.1034, reft_junction_peak_ma=6.8627e-12, refb_junction_peak_ma=6.5743e-12, pixel_junction_peak_ma=-6.3741e-19
    row startup, met on the schematic: 7.13016 us (at most 20) at ss_cold
    row reft_junction, met on the schematic: 6.8627e-12 mA (at most 0.001) at ss_cold
    row refb_junction, met on the schematic: 6.57426e-12 mA (at most 0.001) at ss_cold
    row pixel_junction, met on the schematic: -6.37407e-19 mA (at most 0.001) at ss_cold

startup at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml startup --corner fast_hot_low`` (exit 0, 588 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    startup fast_hot_low: ready_us=5.6174, vrst_peak_ma=2.7143e-05, reft_peak_ma=0.90822, refb_peak_ma=0.98381, reft_junction_peak_ma=2.6671e-08, refb_junction_peak_ma=2.5306e-08, pixel_junction_peak_ma=-3.3025e-15
    row startup, met on the schematic: 5.61743 us (at most 20) at fast_hot_low
    row reft_junction, met on the schematic: 2.66712e-08 mA (at most 0.001) at fast_hot_low
    row refb_junction, met on the schematic: 2.53059e-08 mA (at most 0.001) at fast_hot_low
    row pixel_junction, met on the schematic: -3.30251e-15 mA (at most 0.001) at fast_hot_low

startup at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml startup --corner slow_best_passives`` (exit 0, 462 s wall; commit 44cfe00 with uncommitted changes, 2026-12-21)

::

    startup slow_best_passives: ready_us=6.1025, vrst_peak_ma=3.0554e-05, reft_peak_ma=0.85735, refb_peak_ma=1.0765, reft_junction_peak_ma=3.6253e-10, refb_junction_peak_ma=2.5863e-10, pixel_junction_peak_ma=-3.2917e-17
    row startup, met on the schematic: 6.10254 us (at most 20) at slow_best_passives
    row reft_junction, met on the schematic: 3.62534e-10 mA (at most 0.001) at slow_best_passives
    row refb_junction, met on the schematic: 2.5863e-10 mA (at most 0.001) at slow_best_passives
    row pixel_junction, met on the schematic: -3.29173e-17 mA (at most 0.001) at slow_best_passives

startup at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml startup --corner fast_worst_passives`` (exit 0, 540 s wall; commit 99db4d8, 2026-12-21)

::

    startup fast_worst_passives: ready_us=7.9986, vrst_peak_ma=3.3499e-05, reft_peak_ma=0.97454, refb_peak_ma=1.2504, reft_junction_peak_ma=2.9736e-10, refb_junction_peak_ma=2.826e-10, pixel_junction_peak_ma=-3.7101e-17
    row startup, met on the schematic: 7.99864 us (at most 20) at fast_worst_passives
    row reft_junction, met on the schematic: 2.97355e-10 mA (at most 0.001) at fast_worst_passives
    row refb_junction, met on the schematic: 2.82601e-10 mA (at most 0.001) at fast_worst_passives
    row pixel_junction, met on the schematic: -3.7101e-17 mA (at most 0.001) at fast_worst_passives

hold at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml hold --corner ss_cold`` (exit 0, 35 s wall; commit 44cfe00, 2026-12-21)

::

    hold ss_cold temp=70: held_start=-0.10662, held_end=-0.10662, pds=2.6597, pdr=2.7999, cols=1.5632, colr=1.6646, droop_mv=0.0013
    row hold_droop, met on the schematic: 0.0013 mV (at most 0.2) at ss_cold temp=70

hold at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml hold --corner fast_hot_low`` (exit 0, 32 s wall; commit 44cfe00, 2026-12-21)

::

    hold fast_hot_low temp=70: held_start=-0.1142, held_end=-0.11426, pds=2.6608, pdr=2.8, cols=1.6613, colr=1.7723, droop_mv=0.0624
    row hold_droop, met on the schematic: 0.0624 mV (at most 0.2) at fast_hot_low temp=70

hold at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml hold --corner slow_best_passives`` (exit 0, 39 s wall; commit 44cfe00, 2026-12-21)

::

    hold slow_best_passives temp=70: held_start=-0.11276, held_end=-0.11276, pds=2.6597, pdr=2.7999, cols=1.552, colr=1.6612, droop_mv=0.0016
    row hold_droop, met on the schematic: 0.0016 mV (at most 0.2) at slow_best_passives temp=70

hold at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml hold --corner fast_worst_passives`` (exit 0, 35 s wall; commit 44cfe00, 2026-12-21)

::

    hold fast_worst_passives temp=70: held_start=-0.11015, held_end=-0.11013, pds=2.6608, pdr=2.8, cols=1.6733, colr=1.7789, droop_mv=0.0151
    row hold_droop, met on the schematic: 0.0151 mV (at most 0.2) at fast_worst_passives temp=70
