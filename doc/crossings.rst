Crossings
=========

Written by ``scripts/crossings.tcl`` (``make crossings``) on 2026-12-26
from the runs listed here, failures included. Each block's shortest bench ran once, nominal
devices without mismatch, at the crossings that the specification's ranges allow:

- ``ss_cold_3v6``: slow and cold at the highest supply (ss MOS, 3.6 V, -40 C, resistors and capacitors wcs, VCORE 1.08 V)
- ``ff_hot_3v0``: fast and hot at the lowest supply (ff MOS, 3.0 V, 85 C, resistors and capacitors bcs, VCORE 1.32 V)
- ``ss_cold_bcs``: slow MOS with the low-value corner of resistors and capacitors (ss MOS, 3.0 V, -40 C, resistors and capacitors bcs, VCORE 1.08 V)
- ``ff_hot_wcs``: fast MOS with the high-value corner of resistors and capacitors (ff MOS, 3.6 V, 85 C, resistors and capacitors wcs, VCORE 1.32 V)

ss_cold_3v6
-----------

danpong_bias, bench ``startup`` (ran): ``signoff sim build/crossings/ss_cold_3v6.toml startup --corner ss_cold_3v6 --samples 0``

  figures: release_vdd_first_us=5.506, nocore_fall_vdd_v=3.6, nocore_fall_vcore_v=1.08, release_core_first_us=3.2861, nocore_peak_core_first_v=0.14185, release_pd_us=3.5, core_n_lowest_v=0, core_rst_fall_ns=1.9644, settle_us=3.4895, ready_peak_fraction=1.8948e-06, analysis_s=1439.2

  rows: bias_startup: met on the schematic: 3.4895 us (at most 5); startup_ready_held: met on the schematic: 1.89483e-06 (at most 0.1)

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/ss_cold_3v6.toml follow --corner ss_cold_3v6 --samples 0``

  figures: released_us=13.853, error_mv=3.7565, handovers=4, handover_step_mv=0.35852, nonoverlap_pairs=11, nonoverlap_min_ns=4.3185, nonoverlap_max_ns=4.6242, analysis_s=721.93

  rows: function_typical: met on the schematic: 3.75653 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 3.75653 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 4.31849 ns (at least 1); nonoverlap_max: met on the schematic: 4.6242 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/ss_cold_3v6.toml autozero --corner ss_cold_3v6 --samples 0``

  figures: crossing=6005..3.0793e+06, phase_cross=-89.994..-46.244, points=36, failed_points=0, gm_ratio_low=4.5639, gm_ratio_high=4.8035, phase_margin_deg=90.006, analysis_s=631.38

  rows: autozero_stability: met on the schematic: 90.006 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/ss_cold_3v6_half.toml half --corner ss_cold_3v6 --samples 0``

  figures: vmid_v=1.6679, levels=10, offset_mv=0.069707, analysis_s=324.76

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/ss_cold_3v6.toml output_loop --corner ss_cold_3v6 --samples 0``

  figures: vmid=1.6679, latched_points=0, tail_boost=2.5188, loop_gain=0.53825, analysis_s=135.24

  rows: output_stage_loop: met on the schematic: 0.538246 (at most 0.9)

danpong_core, bench ``loop`` (failed): ``signoff sim build/crossings/ss_cold_3v6.toml loop --corner ss_cold_3v6 --samples 0``

  figures: ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/ss_cold_3v6.sim.loop/spec/loop/ss_cold_3v6/run.log

ff_hot_3v0
----------

danpong_bias, bench ``startup`` (ran): ``signoff sim build/crossings/ff_hot_3v0.toml startup --corner ff_hot_3v0 --samples 0``

  figures: release_vdd_first_us=4.3698, nocore_fall_vdd_v=3, nocore_fall_vcore_v=1.0601, release_core_first_us=3.073, nocore_peak_core_first_v=0.073085, release_pd_us=2.8463, core_n_lowest_v=-3.0079e-08, core_rst_fall_ns=1.6639, settle_us=2.7766, ready_peak_fraction=4.7513e-06, analysis_s=1045.3

  rows: bias_startup: met on the schematic: 2.77659 us (at most 5); startup_ready_held: met on the schematic: 4.75128e-06 (at most 0.1)

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/ff_hot_3v0.toml follow --corner ff_hot_3v0 --samples 0``

  figures: released_us=13.853, error_mv=2.5306, handovers=4, handover_step_mv=0.45515, nonoverlap_pairs=11, nonoverlap_min_ns=3.737, nonoverlap_max_ns=3.8225, analysis_s=668.51

  rows: function_typical: met on the schematic: 2.5306 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 2.5306 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 3.73701 ns (at least 1); nonoverlap_max: met on the schematic: 3.82251 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/ff_hot_3v0.toml autozero --corner ff_hot_3v0 --samples 0``

  figures: crossing=6210.9..1.9259e+06, phase_cross=-90.135..-58.128, points=30, failed_points=0, gm_ratio_low=4.7278, gm_ratio_high=5.1498, phase_margin_deg=89.865, analysis_s=433

  rows: autozero_stability: met on the schematic: 89.8653 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/ff_hot_3v0_half.toml half --corner ff_hot_3v0 --samples 0``

  figures: vmid_v=1.2508, levels=10, offset_mv=0.070055, analysis_s=307.84

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/ff_hot_3v0.toml output_loop --corner ff_hot_3v0 --samples 0``

  figures: vmid=1.2508, latched_points=0, tail_boost=2.3742, loop_gain=0.52842, analysis_s=131.64

  rows: output_stage_loop: met on the schematic: 0.528417 (at most 0.9)

danpong_core, bench ``loop`` (failed): ``signoff sim build/crossings/ff_hot_3v0.toml loop --corner ff_hot_3v0 --samples 0``

  figures: ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/ff_hot_3v0.sim.loop/spec/loop/ff_hot_3v0/run.log

ss_cold_bcs
-----------

danpong_bias, bench ``startup`` (failed): ``signoff sim build/crossings/ss_cold_bcs.toml startup --corner ss_cold_bcs --samples 0``

  figures: ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.19048e-06, timestep = 6.25e-21: trouble with node "clk", run simulation(s) aborted; see build/signoff/ss_cold_bcs.sim.startup/spec/startup/ss_cold_bcs/run.log

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/ss_cold_bcs.toml follow --corner ss_cold_bcs --samples 0``

  figures: released_us=13.853, error_mv=2.3734, handovers=4, handover_step_mv=0.43647, nonoverlap_pairs=11, nonoverlap_min_ns=4.7553, nonoverlap_max_ns=5.0629, analysis_s=716.79

  rows: function_typical: met on the schematic: 2.37338 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 2.37338 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 4.75532 ns (at least 1); nonoverlap_max: met on the schematic: 5.06285 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/ss_cold_bcs.toml autozero --corner ss_cold_bcs --samples 0``

  figures: crossing=7301..3.6212e+06, phase_cross=-90.04..-47.978, points=30, failed_points=0, gm_ratio_low=4.549, gm_ratio_high=4.7489, phase_margin_deg=89.96, analysis_s=603.96

  rows: autozero_stability: met on the schematic: 89.96 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/ss_cold_bcs_half.toml half --corner ss_cold_bcs --samples 0``

  figures: vmid_v=1.6677, levels=10, offset_mv=0.077308, analysis_s=310.19

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/ss_cold_bcs.toml output_loop --corner ss_cold_bcs --samples 0``

  figures: vmid=1.6677, latched_points=0, tail_boost=2.3964, loop_gain=0.527, analysis_s=90.901

  rows: output_stage_loop: met on the schematic: 0.527004 (at most 0.9)

danpong_core, bench ``loop`` (ran): ``signoff sim build/crossings/ss_cold_bcs.toml loop --corner ss_cold_bcs --samples 0``

  figures: fu=6.0916e+06..8.9444e+06, phase_fu=-111.95..-99.098, points=58, failed_points=0, phase_margin_deg=68.052, unity_gain_mhz=6.0916, analysis_s=528.26

  rows: phase_margin: met on the schematic: 68.0516 deg (at least 55); unity_gain: met on the schematic: 6.09161 MHz (at least 3)

ff_hot_wcs
----------

danpong_bias, bench ``startup`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml startup --corner ff_hot_wcs --samples 0``

  figures: release_vdd_first_us=4.7078, nocore_fall_vdd_v=3.6, nocore_fall_vcore_v=1.0731, release_core_first_us=3.1483, nocore_peak_core_first_v=0.074196, release_pd_us=2.8517, core_n_lowest_v=-3.3587e-08, core_rst_fall_ns=1.8763, settle_us=3.0587, ready_peak_fraction=4.7501e-06, analysis_s=828.61

  rows: bias_startup: met on the schematic: 3.0587 us (at most 5); startup_ready_held: met on the schematic: 4.75008e-06 (at most 0.1)

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml follow --corner ff_hot_wcs --samples 0``

  figures: released_us=13.853, error_mv=4.1325, handovers=4, handover_step_mv=0.799, nonoverlap_pairs=11, nonoverlap_min_ns=3.6534, nonoverlap_max_ns=3.7386, analysis_s=661.18

  rows: function_typical: met on the schematic: 4.13246 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 4.13246 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 3.65344 ns (at least 1); nonoverlap_max: met on the schematic: 3.73862 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml autozero --corner ff_hot_wcs --samples 0``

  figures: crossing=5289.7..1.6104e+06, phase_cross=-90.06..-57.162, points=36, failed_points=0, gm_ratio_low=4.733, gm_ratio_high=5.2141, phase_margin_deg=89.94, analysis_s=413.85

  rows: autozero_stability: met on the schematic: 89.9403 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/ff_hot_wcs_half.toml half --corner ff_hot_wcs --samples 0``

  figures: vmid_v=1.251, levels=10, offset_mv=0.073513, analysis_s=284.43

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml output_loop --corner ff_hot_wcs --samples 0``

  figures: vmid=1.251, latched_points=0, tail_boost=2.4796, loop_gain=0.53895, analysis_s=120.92

  rows: output_stage_loop: met on the schematic: 0.538954 (at most 0.9)

danpong_core, bench ``loop`` (ran): ``signoff sim build/crossings/ff_hot_wcs.toml loop --corner ff_hot_wcs --samples 0``

  figures: fu=3.2876e+06..5.1897e+06, phase_fu=-102.5..-93.822, points=70, failed_points=0, phase_margin_deg=77.501, unity_gain_mhz=3.2876, analysis_s=323.81

  rows: phase_margin: met on the schematic: 77.5009 deg (at least 55); unity_gain: met on the schematic: 3.28763 MHz (at least 3)
