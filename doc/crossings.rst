Crossings
=========

Written by ``scripts/crossings.tcl`` (``make crossings``) on 2026-12-24
from the runs listed here, failures included. Each block's shortest bench ran once, nominal
devices without mismatch, at the crossings that the specification's ranges allow:

- ``ss_cold_3v6``: slow and cold at the highest supply (ss MOS, 3.6 V, -40 C, resistors and capacitors wcs, VCORE 1.08 V)
- ``ff_hot_3v0``: fast and hot at the lowest supply (ff MOS, 3.0 V, 85 C, resistors and capacitors bcs, VCORE 1.32 V)
- ``ss_cold_bcs``: slow MOS with the low-value corner of resistors and capacitors (ss MOS, 3.0 V, -40 C, resistors and capacitors bcs, VCORE 1.08 V)
- ``ff_hot_wcs``: fast MOS with the high-value corner of resistors and capacitors (ff MOS, 3.6 V, 85 C, resistors and capacitors wcs, VCORE 1.32 V)

ss_cold_3v6
-----------

danpong_bias, bench ``startup`` (failed): ``signoff sim build/crossings/crossings.toml startup --corner ss_cold_3v6 --samples 0``

  figures: ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.3503e-06, timestep = 1.25e-20: trouble with node "clk", run simulation(s) aborted and 5 more; see build/signoff/crossings.sim.startup/spec/startup/ss_cold_3v6/run.log

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/crossings.toml follow --corner ss_cold_3v6 --samples 0``

  figures: released_us=11.978, error_mv=3.8027, handovers=4, handover_step_mv=0.81213, nonoverlap_pairs=11, nonoverlap_min_ns=4.3034, nonoverlap_max_ns=4.6404, analysis_s=121.66

  rows: function_typical: met on the schematic: 3.80272 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 3.80272 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 4.30337 ns (at least 1); nonoverlap_max: met on the schematic: 4.64044 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/crossings.toml autozero --corner ss_cold_3v6 --samples 0``

  figures: crossing=6847.9..2.9029e+06, phase_cross=-88.443..-48.3, points=36, failed_points=0, gm_ratio_low=4.5334, gm_ratio_high=4.7855, phase_margin_deg=91.558, analysis_s=123.81

  rows: autozero_stability: met on the schematic: 91.5575 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/crossings_half.toml half --corner ss_cold_3v6 --samples 0``

  figures: vmid_v=1.6697, levels=10, offset_mv=0.085969, analysis_s=66.236

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/crossings.toml output_loop --corner ss_cold_3v6 --samples 0``

  figures: vmid=1.6697, loop_gain=0.53723, analysis_s=12.791

  rows: output_stage_loop: met on the schematic: 0.537232 (at most 0.9)

danpong_core, bench ``loop`` (failed): ``signoff sim build/crossings/crossings.toml loop --corner ss_cold_3v6 --samples 0``

  figures: ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.loop/spec/loop/ss_cold_3v6/run.log

ff_hot_3v0
----------

danpong_bias, bench ``startup`` (failed): ``signoff sim build/crossings/crossings.toml startup --corner ff_hot_3v0 --samples 0``

  figures: ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.06123e-06, timestep = 1.25e-20: trouble with node "iref", run simulation(s) aborted; see build/signoff/crossings.sim.startup/spec/startup/ff_hot_3v0/run.log

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/crossings.toml follow --corner ff_hot_3v0 --samples 0``

  figures: released_us=10.728, error_mv=2.7318, handovers=4, handover_step_mv=0.58429, nonoverlap_pairs=11, nonoverlap_min_ns=3.7077, nonoverlap_max_ns=3.84, analysis_s=97.1

  rows: function_typical: met on the schematic: 2.73176 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 2.73176 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 3.70772 ns (at least 1); nonoverlap_max: met on the schematic: 3.83999 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/crossings.toml autozero --corner ff_hot_3v0 --samples 0``

  figures: crossing=7018.9..1.8847e+06, phase_cross=-88.873..-58.996, points=30, failed_points=0, gm_ratio_low=4.7441, gm_ratio_high=5.142, phase_margin_deg=91.127, analysis_s=71.229

  rows: autozero_stability: met on the schematic: 91.1273 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/crossings_half.toml half --corner ff_hot_3v0 --samples 0``

  figures: vmid_v=1.2524, levels=10, offset_mv=0.10677, analysis_s=60.927

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/crossings.toml output_loop --corner ff_hot_3v0 --samples 0``

  figures: vmid=1.2524, loop_gain=0.52785, analysis_s=9.3866

  rows: output_stage_loop: met on the schematic: 0.527846 (at most 0.9)

danpong_core, bench ``loop`` (ran): ``signoff sim build/crossings/crossings.toml loop --corner ff_hot_3v0 --samples 0``

  figures: fu=3.6935e+06..5.5295e+06, phase_fu=-123.27..-106.46, points=58, failed_points=0, phase_margin_deg=56.734, unity_gain_mhz=3.6935, analysis_s=278.44

  rows: phase_margin: met on the schematic: 56.7337 deg (at least 55); unity_gain: met on the schematic: 3.69348 MHz (at least 3)

ss_cold_bcs
-----------

danpong_bias, bench ``startup`` (failed): ``signoff sim build/crossings/crossings.toml startup --corner ss_cold_bcs --samples 0``

  figures: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.70213e-06, timestep = 1.25e-20: trouble with node "gref", run simulation(s) aborted; see build/signoff/crossings.sim.startup/spec/startup/ss_cold_bcs/run.log

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/crossings.toml follow --corner ss_cold_bcs --samples 0``

  figures: released_us=11.353, error_mv=2.3735, handovers=4, handover_step_mv=1.1816, nonoverlap_pairs=11, nonoverlap_min_ns=4.7362, nonoverlap_max_ns=5.0826, analysis_s=80.519

  rows: function_typical: met on the schematic: 2.37354 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 2.37354 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 4.73624 ns (at least 1); nonoverlap_max: met on the schematic: 5.08262 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/crossings.toml autozero --corner ss_cold_bcs --samples 0``

  figures: crossing=8130.1..3.3984e+06, phase_cross=-88.518..-50.097, points=30, failed_points=0, gm_ratio_low=4.5192, gm_ratio_high=4.7581, phase_margin_deg=91.481, analysis_s=85.722

  rows: autozero_stability: met on the schematic: 91.4815 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/crossings_half.toml half --corner ss_cold_bcs --samples 0``

  figures: vmid_v=1.6691, levels=10, offset_mv=0.11613, analysis_s=50.631

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/crossings.toml output_loop --corner ss_cold_bcs --samples 0``

  figures: vmid=1.6691, loop_gain=0.52607, analysis_s=9.6361

  rows: output_stage_loop: met on the schematic: 0.526066 (at most 0.9)

danpong_core, bench ``loop`` (failed): ``signoff sim build/crossings/crossings.toml loop --corner ss_cold_bcs --samples 0``

  figures: ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.loop/spec/loop/ss_cold_bcs/run.log

ff_hot_wcs
----------

danpong_bias, bench ``startup`` (ran): ``signoff sim build/crossings/crossings.toml startup --corner ff_hot_wcs --samples 0``

  figures: nocore_fall_vdd_v=3.6, nocore_fall_vcore_v=1.0971, nocore_peak_core_first_v=0.071833, core_n_lowest_v=-8.1661e-08, settle_us=3.2234, ready_peak_fraction=4.7454e-06, analysis_s=163.57

  rows: bias_startup: met on the schematic: 3.22336 us (at most 5); startup_ready_held: met on the schematic: 4.74544e-06 (at most 0.1)

danpong_driver, bench ``follow`` (ran): ``signoff sim build/crossings/crossings.toml follow --corner ff_hot_wcs --samples 0``

  figures: released_us=11.353, error_mv=4.3812, handovers=4, handover_step_mv=0.87387, nonoverlap_pairs=11, nonoverlap_min_ns=3.6311, nonoverlap_max_ns=3.753, analysis_s=105.85

  rows: function_typical: met on the schematic: 4.38122 mV (at most 5); function_typical_handovers: met on the schematic: 4 count (at least 4); function: met on the schematic: 4.38122 mV (at most 5); function_handovers: met on the schematic: 4 count (at least 4); nonoverlap_min: met on the schematic: 3.63107 ns (at least 1); nonoverlap_max: met on the schematic: 3.75305 ns (at most 10)

danpong_ota, bench ``autozero`` (ran): ``signoff sim build/crossings/crossings.toml autozero --corner ff_hot_wcs --samples 0``

  figures: crossing=6090.1..1.579e+06, phase_cross=-88.631..-58.005, points=36, failed_points=0, gm_ratio_low=4.7492, gm_ratio_high=5.2054, phase_margin_deg=91.369, analysis_s=91.561

  rows: autozero_stability: met on the schematic: 91.3692 deg (at least 55)

danpong_half, bench ``half`` (ran): ``signoff sim build/crossings/crossings_half.toml half --corner ff_hot_wcs --samples 0``

  figures: vmid_v=1.2529, levels=10, offset_mv=0.09193, analysis_s=59.648

danpong_output, bench ``output_loop`` (ran): ``signoff sim build/crossings/crossings.toml output_loop --corner ff_hot_wcs --samples 0``

  figures: vmid=1.2529, loop_gain=0.53834, analysis_s=10.718

  rows: output_stage_loop: met on the schematic: 0.538336 (at most 0.9)

danpong_core, bench ``loop`` (ran): ``signoff sim build/crossings/crossings.toml loop --corner ff_hot_wcs --samples 0``

  figures: fu=3.0128e+06..4.8276e+06, phase_fu=-110.95..-99.343, points=70, failed_points=0, phase_margin_deg=69.054, unity_gain_mhz=3.0128, analysis_s=356.09

  rows: phase_margin: met on the schematic: 69.0537 deg (at least 55); unity_gain: met on the schematic: 3.01281 MHz (at least 3)
