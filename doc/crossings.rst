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

loops at slow_best_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

loops at fast_worst_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

gains at ss_cold: not run
~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

gains at fast_hot_low: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

gains at slow_best_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

gains at fast_worst_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

noise at ss_cold: every row met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/readout.toml noise --corner ss_cold`` (exit 0, 343 s wall; commit 44cfe00, 2026-12-21)

::

    noise ss_cold temp=70: column_v=1.651, poly_ktc_ratio=0.99008, mos_ktc_ratio=1.0028, follower_gain=0.79265, chs_noise_uv=97.881, pixel_cap_pf=4.9624, pixel_reset_ktc_ratio=1.0431, bus_noise_uv=49.427, adc_noise_uv=124.88, bus_a=1.6078e-12, held_a=2.671e-13, pga_a=-0.00022237, sha_a=-1.0002, bus_b=-0.0016686, pga_b=-0.0075871, sha_b=-1.0149, bus_offset_mv=-1.6686, bus_gain=4.4138, sha_gain=1.9976, held_c=0.01, pga_c=-0.020183, held_step_mv=10, pga_gain=1.9961, sha_sample_noise_uv=184.08, chain_gain=3.1606, noise_pixel_reset_signal_uv=30.898, noise_pixel_reset_reference_uv=30.898, noise_column_sample_uv=110.85, noise_pga_reset_uv=137.88, noise_pga_transfer_uv=116.34 and 4 more
    row read_noise, met on the schematic: 219.789 uV rms (at most 400) at ss_cold temp=70
    row read_noise_stretch, met on the schematic: 219.789 uV rms (at most 250) at ss_cold temp=70

noise at fast_hot_low: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

noise at slow_best_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

noise at fast_worst_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

startup at ss_cold: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

startup at fast_hot_low: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

startup at slow_best_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

startup at fast_worst_passives: not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run is not in build/crossings yet.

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
