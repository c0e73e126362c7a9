Crossings
=========

Written by ``scripts/crossings.tcl`` (``make crossings``) on 2026-12-25
from the runs listed here, failures included. Each block's shortest bench ran once, nominal
devices without mismatch, at the crossings that the specification's ranges allow:

- ``ss_cold_3v6``: slow and cold at the highest supply (ss MOS, 3.6 V, -40 C, resistors and capacitors wcs, VCORE 1.08 V)
- ``ff_hot_3v0``: fast and hot at the lowest supply (ff MOS, 3.0 V, 85 C, resistors and capacitors bcs, VCORE 1.32 V)
- ``ss_cold_bcs``: slow MOS with the low-value corner of resistors and capacitors (ss MOS, 3.0 V, -40 C, resistors and capacitors bcs, VCORE 1.08 V)
- ``ff_hot_wcs``: fast MOS with the high-value corner of resistors and capacitors (ff MOS, 3.6 V, 85 C, resistors and capacitors wcs, VCORE 1.32 V)

ss_cold_3v6
-----------

danpong_bias, bench ``startup`` (ran): ``signoff sim build/crossings/ss_cold_3v6.toml startup --corner ss_cold_3v6 --samples 0``

  figures: release_vdd_first_us=5.506, nocore_fall_vdd_v=3.6, nocore_fall_vcore_v=1.08, release_core_first_us=3.2861, nocore_peak_core_first_v=0.14161, release_pd_us=3.5, core_n_lowest_v=0, core_rst_fall_ns=1.9644, settle_us=3.4895, ready_peak_fraction=1.8948e-06, analysis_s=751.18

  rows: bias_startup: met on the schematic: 3.4895 us (at most 5); startup_ready_held: met on the schematic: 1.89483e-06 (at most 0.1)

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/ss_cold_3v6.toml follow --corner ss_cold_3v6 --samples 0``

  figures: released_us=11.978, error_mv=3.7562, handovers=4, handover_step_mv=0.35818, nonoverlap_pairs=11, nonoverlap_min_ns=4.3206, nonoverlap_max_ns=4.6242, analysis_s=257.02

  rows: function_typical: met on the schematic: 3.75619 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 3.75619 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 4.32064 ns (at least 1); nonoverlap_max: met on the schematic: 4.62421 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/ss_cold_3v6.toml autozero --corner ss_cold_3v6 --samples 0``

  figures: crossing=6005..3.0793e+06, phase_cross=-89.994..-46.244, points=36, failed_points=0, gm_ratio_low=4.5639, gm_ratio_high=4.8035, phase_margin_deg=90.006, analysis_s=282.27

  rows: autozero_stability: met on the schematic: 90.006 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/ss_cold_3v6_half.toml half --corner ss_cold_3v6 --samples 0``

  figures: vmid_v=1.6679, levels=10, offset_mv=0.069715, analysis_s=150.3

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/ss_cold_3v6.toml output_loop --corner ss_cold_3v6 --samples 0``

  figures: vmid=1.6679, latched_points=0, tail_boost=2.5188, loop_gain=0.53825, analysis_s=52.923

  rows: output_stage_loop: met on the schematic: 0.538246 (at most 0.9)

danpong_core, bench ``loop`` (ran): ``signoff sim build/crossings/ss_cold_3v6.toml loop --corner ss_cold_3v6 --samples 0``

  figures: fu=5.0819e+06..7.7017e+06, phase_fu=-99.489..-89.55, points=70, failed_points=0, phase_margin_deg=80.511, unity_gain_mhz=5.0819, analysis_s=347.97

  rows: phase_margin: met on the schematic: 80.5112 deg (at least 55); unity_gain: met on the schematic: 5.08187 MHz (at least 3)

ff_hot_3v0
----------

danpong_bias, bench ``startup`` (ran): ``signoff sim build/crossings/ff_hot_3v0.toml startup --corner ff_hot_3v0 --samples 0``

  figures: release_vdd_first_us=4.3699, nocore_fall_vdd_v=3, nocore_fall_vcore_v=1.0601, release_core_first_us=3.073, nocore_peak_core_first_v=0.073086, release_pd_us=2.8464, core_n_lowest_v=-3.0079e-08, core_rst_fall_ns=1.6179, settle_us=2.7766, ready_peak_fraction=4.7516e-06, analysis_s=516.72

  rows: bias_startup: met on the schematic: 2.77659 us (at most 5); startup_ready_held: met on the schematic: 4.75159e-06 (at most 0.1)

danpong_driver, bench ``follow`` (failed): ``signoff sim build/crossings/ff_hot_3v0.toml follow --corner ff_hot_3v0 --samples 0``

  figures: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.3448e-06, timestep = 1.25e-20: cause unrecorded., run simulation(s) aborted and 1 more; see build/signoff/ff_hot_3v0.sim.follow/spec/follow/ff_hot_3v0/run.log

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/ff_hot_3v0.toml autozero --corner ff_hot_3v0 --samples 0``

  figures: crossing=6210.9..1.9259e+06, phase_cross=-90.135..-58.128, points=30, failed_points=0, gm_ratio_low=4.7278, gm_ratio_high=5.1498, phase_margin_deg=89.865, analysis_s=168.78

  rows: autozero_stability: met on the schematic: 89.8653 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/ff_hot_3v0_half.toml half --corner ff_hot_3v0 --samples 0``

  figures: vmid_v=1.2508, levels=10, offset_mv=0.070052, analysis_s=133.08

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/ff_hot_3v0.toml output_loop --corner ff_hot_3v0 --samples 0``

  figures: vmid=1.2508, latched_points=0, tail_boost=2.3742, loop_gain=0.52842, analysis_s=44.666

  rows: output_stage_loop: met on the schematic: 0.528417 (at most 0.9)

danpong_core, bench ``loop`` (ran): ``signoff sim build/crossings/ff_hot_3v0.toml loop --corner ff_hot_3v0 --samples 0``

  figures: fu=4.0198e+06..6.1353e+06, phase_fu=-114.36..-100.56, points=58, failed_points=0, phase_margin_deg=65.642, unity_gain_mhz=4.0198, analysis_s=257.22

  rows: phase_margin: met on the schematic: 65.6424 deg (at least 55); unity_gain: met on the schematic: 4.01976 MHz (at least 3)

ss_cold_bcs
-----------

danpong_bias, bench ``startup`` (failed): ``signoff sim build/crossings/ss_cold_bcs.toml startup --corner ss_cold_bcs --samples 0``

  figures: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.07087e-06, timestep = 6.25e-21: trouble with node "gref", run simulation(s) aborted and 2 more; see build/signoff/ss_cold_bcs.sim.startup/spec/startup/ss_cold_bcs/run.log

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/ss_cold_bcs.toml follow --corner ss_cold_bcs --samples 0``

  figures: released_us=11.353, error_mv=2.373, handovers=4, handover_step_mv=0.43663, nonoverlap_pairs=11, nonoverlap_min_ns=4.7549, nonoverlap_max_ns=5.0629, analysis_s=279

  rows: function_typical: met on the schematic: 2.37303 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 2.37303 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 4.75487 ns (at least 1); nonoverlap_max: met on the schematic: 5.06285 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/ss_cold_bcs.toml autozero --corner ss_cold_bcs --samples 0``

  figures: crossing=7301..3.6212e+06, phase_cross=-90.04..-47.978, points=30, failed_points=0, gm_ratio_low=4.549, gm_ratio_high=4.7489, phase_margin_deg=89.96, analysis_s=293.5

  rows: autozero_stability: met on the schematic: 89.96 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/ss_cold_bcs_half.toml half --corner ss_cold_bcs --samples 0``

  figures: vmid_v=1.6677, levels=10, offset_mv=0.077313, analysis_s=154.12

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/ss_cold_bcs.toml output_loop --corner ss_cold_bcs --samples 0``

  figures: vmid=1.6677, latched_points=0, tail_boost=2.3964, loop_gain=0.527, analysis_s=41.839

  rows: output_stage_loop: met on the schematic: 0.527004 (at most 0.9)

danpong_core, bench ``loop`` (ran): ``signoff sim build/crossings/ss_cold_bcs.toml loop --corner ss_cold_bcs --samples 0``

  figures: fu=6.0919e+06..8.9461e+06, phase_fu=-111.95..-99.1, points=58, failed_points=0, phase_margin_deg=68.046, unity_gain_mhz=6.0919, analysis_s=272.73

  rows: phase_margin: met on the schematic: 68.0461 deg (at least 55); unity_gain: met on the schematic: 6.09189 MHz (at least 3)

ff_hot_wcs
----------

danpong_bias, bench ``startup`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml startup --corner ff_hot_wcs --samples 0``

  figures: release_vdd_first_us=4.7078, nocore_fall_vdd_v=3.6, nocore_fall_vcore_v=1.0731, release_core_first_us=3.1483, nocore_peak_core_first_v=0.074196, release_pd_us=2.8517, core_n_lowest_v=-3.3587e-08, core_rst_fall_ns=1.9004, settle_us=3.0587, ready_peak_fraction=4.7474e-06, analysis_s=481.21

  rows: bias_startup: met on the schematic: 3.0587 us (at most 5); startup_ready_held: met on the schematic: 4.74736e-06 (at most 0.1)

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml follow --corner ff_hot_wcs --samples 0``

  figures: released_us=11.353, error_mv=4.1333, handovers=4, handover_step_mv=0.79906, nonoverlap_pairs=11, nonoverlap_min_ns=3.6534, nonoverlap_max_ns=3.7386, analysis_s=246.41

  rows: function_typical: met on the schematic: 4.13327 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 4.13327 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 3.65344 ns (at least 1); nonoverlap_max: met on the schematic: 3.73861 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml autozero --corner ff_hot_wcs --samples 0``

  figures: crossing=5289.7..1.6104e+06, phase_cross=-90.06..-57.162, points=36, failed_points=0, gm_ratio_low=4.733, gm_ratio_high=5.2141, phase_margin_deg=89.94, analysis_s=202.91

  rows: autozero_stability: met on the schematic: 89.9403 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/ff_hot_wcs_half.toml half --corner ff_hot_wcs --samples 0``

  figures: vmid_v=1.251, levels=10, offset_mv=0.073514, analysis_s=135.77

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml output_loop --corner ff_hot_wcs --samples 0``

  figures: vmid=1.251, latched_points=0, tail_boost=2.4796, loop_gain=0.53895, analysis_s=45.153

  rows: output_stage_loop: met on the schematic: 0.538954 (at most 0.9)

danpong_core, bench ``loop`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml loop --corner ff_hot_wcs --samples 0``

  figures: fu=3.2877e+06..5.1901e+06, phase_fu=-102.5..-93.823, points=70, failed_points=0, phase_margin_deg=77.499, unity_gain_mhz=3.2877, analysis_s=224.98

  rows: phase_margin: met on the schematic: 77.4986 deg (at least 55); unity_gain: met on the schematic: 3.28769 MHz (at least 3)
