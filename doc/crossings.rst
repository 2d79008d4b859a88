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

settle at ss_cold: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

settle at fast_hot_low: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

settle at slow_best_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

settle at fast_worst_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

loops at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml loops --corner ss_cold`` (exit 0, 102 s wall)

::

    loops ss_cold: dc_pga_cm_err_mv=9.157, dc_sha_cm_err_mv=9.1438, vcm_v=1.2333, vdda_v=3.1337, idd_ma=2.649, column_switch_v=3.1337, pm_pga_column_deg=87.341, ugf_pga_column_mhz=75.759, pm_pga_idle_deg=85.143, ugf_pga_idle_mhz=70.153, pm_pga_reset_deg=71.525, ugf_pga_reset_mhz=114.95, pm_sha_amplify_deg=77.747, ugf_sha_amplify_mhz=117.08, pm_sha_track_deg=74.313, ugf_sha_track_mhz=103.06, pm_cmfb_pga_gain05_deg=100.04, ugf_cmfb_pga_gain05_mhz=13.072, pm_cmfb_pga_gain1_deg=99.412, ugf_cmfb_pga_gain1_mhz=16.8, pm_cmfb_pga_gain15_deg=98.893, ugf_cmfb_pga_gain15_mhz=19.81, pm_cmfb_pga_gain2_deg=98.393, ugf_cmfb_pga_gain2_mhz=22.267, pm_cmfb_sha_deg=112.23, ugf_cmfb_sha_mhz=31.663, pm_pga_deg=85.143, pm_sha_deg=74.313, pm_cmfb_deg=98.393
    row pm_pga, met on the schematic: 85.1434 deg (at least 55) at ss_cold
    row pm_sha, met on the schematic: 74.3126 deg (at least 55) at ss_cold
    row pm_cmfb, met on the schematic: 98.3926 deg (at least 55) at ss_cold
    row pm_pga_reset, met on the schematic: 71.5253 deg (at least 55) at ss_cold

loops at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml loops --corner fast_hot_low`` (exit 0, 94 s wall)

::

    loops fast_hot_low: dc_pga_cm_err_mv=11.852, dc_sha_cm_err_mv=11.009, vcm_v=1.2333, vdda_v=3.1337, idd_ma=2.6728, column_switch_v=3.1337, pm_pga_column_deg=90.179, ugf_pga_column_mhz=59.617, pm_pga_idle_deg=88.095, ugf_pga_idle_mhz=13.025, pm_pga_reset_deg=69.909, ugf_pga_reset_mhz=99.539, pm_sha_amplify_deg=80.338, ugf_sha_amplify_mhz=92.808, pm_sha_track_deg=69.022, ugf_sha_track_mhz=101.5, pm_cmfb_pga_gain05_deg=99.465, ugf_cmfb_pga_gain05_mhz=11.52, pm_cmfb_pga_gain1_deg=98.974, ugf_cmfb_pga_gain1_mhz=15.04, pm_cmfb_pga_gain15_deg=98.559, ugf_cmfb_pga_gain15_mhz=17.845, pm_cmfb_pga_gain2_deg=98.164, ugf_cmfb_pga_gain2_mhz=20.134, pm_cmfb_sha_deg=109.14, ugf_cmfb_sha_mhz=28.051, pm_pga_deg=88.095, pm_sha_deg=69.022, pm_cmfb_deg=98.164
    row pm_pga, met on the schematic: 88.095 deg (at least 55) at fast_hot_low
    row pm_sha, met on the schematic: 69.0225 deg (at least 55) at fast_hot_low
    row pm_cmfb, met on the schematic: 98.1643 deg (at least 55) at fast_hot_low
    row pm_pga_reset, met on the schematic: 69.909 deg (at least 55) at fast_hot_low

loops at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml loops --corner slow_best_passives`` (exit 0, 99 s wall)

::

    loops slow_best_passives: dc_pga_cm_err_mv=11.552, dc_sha_cm_err_mv=11.534, vcm_v=1.2983, vdda_v=3.2987, idd_ma=2.6571, column_switch_v=3.2987, pm_pga_column_deg=86.659, ugf_pga_column_mhz=70.147, pm_pga_idle_deg=81.002, ugf_pga_idle_mhz=66.993, pm_pga_reset_deg=69.438, ugf_pga_reset_mhz=103.97, pm_sha_amplify_deg=78.218, ugf_sha_amplify_mhz=103.81, pm_sha_track_deg=68.609, ugf_sha_track_mhz=108.59, pm_cmfb_pga_gain05_deg=99.678, ugf_cmfb_pga_gain05_mhz=12.407, pm_cmfb_pga_gain1_deg=99.1, ugf_cmfb_pga_gain1_mhz=16.073, pm_cmfb_pga_gain15_deg=98.63, ugf_cmfb_pga_gain15_mhz=19.023, pm_cmfb_pga_gain2_deg=98.183, ugf_cmfb_pga_gain2_mhz=21.44, pm_cmfb_sha_deg=109.81, ugf_cmfb_sha_mhz=29.899, pm_pga_deg=81.002, pm_sha_deg=68.609, pm_cmfb_deg=98.183
    row pm_pga, met on the schematic: 81.0019 deg (at least 55) at slow_best_passives
    row pm_sha, met on the schematic: 68.6085 deg (at least 55) at slow_best_passives
    row pm_cmfb, met on the schematic: 98.1829 deg (at least 55) at slow_best_passives
    row pm_pga_reset, met on the schematic: 69.4384 deg (at least 55) at slow_best_passives

loops at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml loops --corner fast_worst_passives`` (exit 0, 95 s wall)

::

    loops fast_worst_passives: dc_pga_cm_err_mv=11.226, dc_sha_cm_err_mv=11.21, vcm_v=1.2982, vdda_v=3.2987, idd_ma=2.6881, column_switch_v=3.2987, pm_pga_column_deg=87.227, ugf_pga_column_mhz=75.753, pm_pga_idle_deg=85.445, ugf_pga_idle_mhz=69.667, pm_pga_reset_deg=70.347, ugf_pga_reset_mhz=115.71, pm_sha_amplify_deg=81.432, ugf_sha_amplify_mhz=101.81, pm_sha_track_deg=73.381, ugf_sha_track_mhz=96.891, pm_cmfb_pga_gain05_deg=99.875, ugf_cmfb_pga_gain05_mhz=12.303, pm_cmfb_pga_gain1_deg=99.249, ugf_cmfb_pga_gain1_mhz=15.939, pm_cmfb_pga_gain15_deg=98.733, ugf_cmfb_pga_gain15_mhz=18.839, pm_cmfb_pga_gain2_deg=98.251, ugf_cmfb_pga_gain2_mhz=21.208, pm_cmfb_sha_deg=109.57, ugf_cmfb_sha_mhz=29.494, pm_pga_deg=85.445, pm_sha_deg=73.381, pm_cmfb_deg=98.251
    row pm_pga, met on the schematic: 85.4451 deg (at least 55) at fast_worst_passives
    row pm_sha, met on the schematic: 73.3809 deg (at least 55) at fast_worst_passives
    row pm_cmfb, met on the schematic: 98.2512 deg (at least 55) at fast_worst_passives
    row pm_pga_reset, met on the schematic: 70.3467 deg (at least 55) at fast_worst_passives

gains at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml gains --corner ss_cold`` (exit 0, 278 s wall)

::

    gains ss_cold: vo=-0.90481..0.99743, vin=0.1..1.6, gain_code0_low=1.0024, gain_code1_low=2.0042, gain_code2_low=3.004, gain_code3_low=4.0048, ratio_error_low_pct=0.11361, gain_code0_full=0.9999, gain_code1_full=2.0013, gain_code2_full=3.0032, gain_code3_full=4.0043, ratio_error_full_pct=0.11815, ratio_error_pct=0.11815
    row gain_ratio, met on the schematic: 0.11815 % (at most 0.5) at ss_cold

gains at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml gains --corner fast_hot_low`` (exit 0, 224 s wall)

::

    gains fast_hot_low: vo=-0.90544..1.0017, vin=0.1..1.6, gain_code0_low=1.0015, gain_code1_low=2.0039, gain_code2_low=3.0067, gain_code3_low=4.0076, ratio_error_low_pct=0.077997, gain_code0_full=1.0007, gain_code1_full=2.0024, gain_code2_full=3.0043, gain_code3_full=4.0058, ratio_error_full_pct=0.07874, ratio_error_pct=0.07874
    row gain_ratio, met on the schematic: 0.0787402 % (at most 0.5) at fast_hot_low

gains at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml gains --corner slow_best_passives`` (exit 0, 217 s wall)

::

    gains slow_best_passives: vo=-0.90588..0.99565, vin=0.1..1.6, gain_code0_low=1.0017, gain_code1_low=2.0033, gain_code2_low=3.0029, gain_code3_low=4.0037, ratio_error_low_pct=0.080676, gain_code0_full=0.99935, gain_code1_full=2.0005, gain_code2_full=3.002, gain_code3_full=4.0029, ratio_error_full_pct=0.13672, ratio_error_pct=0.13672
    row gain_ratio, met on the schematic: 0.136718 % (at most 0.5) at slow_best_passives

gains at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml gains --corner fast_worst_passives`` (exit 0, 210 s wall)

::

    gains fast_worst_passives: vo=-0.9057..0.99898, vin=0.1..1.6, gain_code0_low=1.0023, gain_code1_low=2.005, gain_code2_low=3.0088, gain_code3_low=4.0104, ratio_error_low_pct=0.064076, gain_code0_full=1.0014, gain_code1_full=2.0036, gain_code2_full=3.0063, gain_code3_full=4.0087, ratio_error_full_pct=0.079723, ratio_error_pct=0.079723
    row gain_ratio, met on the schematic: 0.0797228 % (at most 0.5) at fast_worst_passives

noise at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml noise --corner ss_cold`` (exit 0, 180 s wall)

::

    noise ss_cold temp=70: column_v=1.651, poly_ktc_ratio=0.99008, mos_ktc_ratio=1.0028, follower_gain=0.79265, chs_noise_uv=97.881, pixel_cap_pf=4.9624, pixel_reset_ktc_ratio=1.0431, bus_noise_uv=49.427, adc_noise_uv=124.88, bus_a=1.3683e-12, held_a=2.9781e-13, pga_a=-0.00022236, sha_a=-1.0002, bus_b=-0.0016686, pga_b=-0.0075871, sha_b=-1.0149, bus_offset_mv=-1.6686, bus_gain=4.4138, sha_gain=1.9976, held_c=0.01, pga_c=-0.020183, held_step_mv=10, pga_gain=1.9961, sha_sample_noise_uv=184.06, chain_gain=3.1606, noise_pixel_reset_signal_uv=30.898, noise_pixel_reset_reference_uv=30.898, noise_column_sample_uv=110.85, noise_pga_reset_uv=137.88, noise_pga_transfer_uv=116.33 and 4 more
    row read_noise, met on the schematic: 219.781 uV rms (at most 400) at ss_cold temp=70
    row read_noise_stretch, met on the schematic: 219.781 uV rms (at most 250) at ss_cold temp=70

noise at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml noise --corner fast_hot_low`` (exit 0, 163 s wall)

::

    noise fast_hot_low temp=70: column_v=1.7662, poly_ktc_ratio=0.99007, mos_ktc_ratio=1.0027, follower_gain=0.80445, chs_noise_uv=95.042, pixel_cap_pf=4.9622, pixel_reset_ktc_ratio=1.0386, bus_noise_uv=54.913, adc_noise_uv=150.93, bus_a=-1.1873e-12, held_a=1.9669e-13, pga_a=-0.00035139, sha_a=-1.0004, bus_b=-0.0015843, pga_b=-0.0080218, sha_b=-1.0158, bus_offset_mv=-1.5843, bus_gain=4.8415, sha_gain=1.9978, held_c=0.0099998, pga_c=-0.020267, held_step_mv=9.9998, pga_gain=1.9916, sha_sample_noise_uv=206.59, chain_gain=3.2007, noise_pixel_reset_signal_uv=30.899, noise_pixel_reset_reference_uv=30.899, noise_column_sample_uv=112.27, noise_pga_reset_uv=165.94, noise_pga_transfer_uv=128.95 and 4 more
    row read_noise, met on the schematic: 246.787 uV rms (at most 400) at fast_hot_low temp=70
    row read_noise_stretch, met on the schematic: 246.787 uV rms (at most 250) at fast_hot_low temp=70

noise at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml noise --corner slow_best_passives`` (exit 0, 151 s wall)

::

    noise slow_best_passives temp=70: column_v=1.6601, poly_ktc_ratio=0.99007, mos_ktc_ratio=1.0023, follower_gain=0.81723, chs_noise_uv=101.91, pixel_cap_pf=4.9624, pixel_reset_ktc_ratio=1.0431, bus_noise_uv=55.034, adc_noise_uv=147.23, bus_a=-6.7534e-13, held_a=2.851e-13, pga_a=-0.00033013, sha_a=-1.0004, bus_b=-0.0016539, pga_b=-0.0083096, sha_b=-1.0164, bus_offset_mv=-1.6539, bus_gain=4.8247, sha_gain=1.9976, held_c=0.01, pga_c=-0.020269, held_step_mv=10, pga_gain=1.9939, sha_sample_noise_uv=205.44, chain_gain=3.2551, noise_pixel_reset_signal_uv=30.898, noise_pixel_reset_reference_uv=30.898, noise_column_sample_uv=115.46, noise_pga_reset_uv=162.95, noise_pga_transfer_uv=126.08 and 4 more
    row read_noise, met on the schematic: 244.406 uV rms (at most 400) at slow_best_passives temp=70
    row read_noise_stretch, met on the schematic: 244.406 uV rms (at most 250) at slow_best_passives temp=70

noise at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml noise --corner fast_worst_passives`` (exit 0, 133 s wall)

::

    noise fast_worst_passives temp=70: column_v=1.775, poly_ktc_ratio=0.99008, mos_ktc_ratio=1.0021, follower_gain=0.82807, chs_noise_uv=93.975, pixel_cap_pf=4.9622, pixel_reset_ktc_ratio=1.0386, bus_noise_uv=49.275, adc_noise_uv=128.92, bus_a=2.1844e-13, held_a=2.5625e-13, pga_a=-0.00025686, sha_a=-1.0003, bus_b=-0.0015681, pga_b=-0.0071798, sha_b=-1.0142, bus_offset_mv=-1.5681, bus_gain=4.4149, sha_gain=1.9989, held_c=0.0099996, pga_c=-0.020205, held_step_mv=9.9996, pga_gain=1.9949, sha_sample_noise_uv=184.77, chain_gain=3.302, noise_pixel_reset_signal_uv=30.899, noise_pixel_reset_reference_uv=30.899, noise_column_sample_uv=103.78, noise_pga_reset_uv=131.69, noise_pga_transfer_uv=111.85 and 4 more
    row read_noise, met on the schematic: 209.897 uV rms (at most 400) at fast_worst_passives temp=70
    row read_noise_stretch, met on the schematic: 209.897 uV rms (at most 250) at fast_worst_passives temp=70

startup at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml startup --corner ss_cold`` (exit 0, 386 s wall)

::

    startup ss_cold: ready_us=7.1344, vrst_peak_ma=2.443e-05, reft_peak_ma=0.95538, refb_peak_ma=1.1035, reft_junction_peak_ma=6.9714e-12, refb_junction_peak_ma=6.5743e-12, pixel_junction_peak_ma=0
    row startup, met on the schematic: 7.13438 us (at most 20) at ss_cold
    row reft_junction, met on the schematic: 6.97136e-12 mA (at most 0.001) at ss_cold
    row refb_junction, met on the schematic: 6.57426e-12 mA (at most 0.001) at ss_cold
    row pixel_junction, met on the schematic: 0 mA (at most 0.001) at ss_cold

startup at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml startup --corner fast_hot_low`` (exit 0, 272 s wall)

::

    startup fast_hot_low: ready_us=5.6321, vrst_peak_ma=2.6493e-05, reft_peak_ma=0.90822, refb_peak_ma=0.98139, reft_junction_peak_ma=2.6674e-08, refb_junction_peak_ma=2.5306e-08, pixel_junction_peak_ma=0
    row startup, met on the schematic: 5.63209 us (at most 20) at fast_hot_low
    row reft_junction, met on the schematic: 2.66738e-08 mA (at most 0.001) at fast_hot_low
    row refb_junction, met on the schematic: 2.53056e-08 mA (at most 0.001) at fast_hot_low
    row pixel_junction, met on the schematic: 0 mA (at most 0.001) at fast_hot_low

startup at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml startup --corner slow_best_passives`` (exit 0, 261 s wall)

::

    startup slow_best_passives: ready_us=6.1075, vrst_peak_ma=3.0384e-05, reft_peak_ma=0.85492, refb_peak_ma=1.0752, reft_junction_peak_ma=3.6951e-10, refb_junction_peak_ma=2.5863e-10, pixel_junction_peak_ma=0
    row startup, met on the schematic: 6.10749 us (at most 20) at slow_best_passives
    row reft_junction, met on the schematic: 3.6951e-10 mA (at most 0.001) at slow_best_passives
    row refb_junction, met on the schematic: 2.5863e-10 mA (at most 0.001) at slow_best_passives
    row pixel_junction, met on the schematic: 0 mA (at most 0.001) at slow_best_passives

startup at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml startup --corner fast_worst_passives`` (exit 0, 481 s wall)

::

    startup fast_worst_passives: ready_us=8.0472, vrst_peak_ma=3.3357e-05, reft_peak_ma=0.97457, refb_peak_ma=1.2568, reft_junction_peak_ma=3.0162e-10, refb_junction_peak_ma=2.8151e-10, pixel_junction_peak_ma=0
    row startup, met on the schematic: 8.04722 us (at most 20) at fast_worst_passives
    row reft_junction, met on the schematic: 3.01623e-10 mA (at most 0.001) at fast_worst_passives
    row refb_junction, met on the schematic: 2.81515e-10 mA (at most 0.001) at fast_worst_passives
    row pixel_junction, met on the schematic: 0 mA (at most 0.001) at fast_worst_passives

hold at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml hold --corner ss_cold`` (exit 0, 19 s wall)

::

    hold ss_cold temp=70: held_start=-0.10838, held_end=-0.10831, pds=2.6597, pdr=2.7999, cols=1.5588, colr=1.6626, droop_mv=0.0645
    row hold_droop, met on the schematic: 0.0645 mV (at most 0.2) at ss_cold temp=70

hold at fast_hot_low: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml hold --corner fast_hot_low`` (exit 0, 19 s wall)

::

    hold fast_hot_low temp=70: held_start=-0.11438, held_end=-0.11426, pds=2.6608, pdr=2.8, cols=1.6613, colr=1.7723, droop_mv=0.1275
    row hold_droop, met on the schematic: 0.1275 mV (at most 0.2) at fast_hot_low temp=70

hold at slow_best_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml hold --corner slow_best_passives`` (exit 0, 22 s wall)

::

    hold slow_best_passives temp=70: held_start=-0.11308, held_end=-0.113, pds=2.6597, pdr=2.7999, cols=1.5513, colr=1.6609, droop_mv=0.0799
    row hold_droop, met on the schematic: 0.0799 mV (at most 0.2) at slow_best_passives temp=70

hold at fast_worst_passives: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml hold --corner fast_worst_passives`` (exit 0, 18 s wall)

::

    hold fast_worst_passives temp=70: held_start=-0.11118, held_end=-0.11107, pds=2.6608, pdr=2.8, cols=1.6707, colr=1.7778, droop_mv=0.1036
    row hold_droop, met on the schematic: 0.1036 mV (at most 0.2) at fast_worst_passives temp=70
