Crossings
=========

Each block's bench was run on the schematic at the corners below, which lie outside the three
corners of CI. The table was written by ``scripts/crossings.py`` from a run of commit 7ca8bb5
(``make crossings``). Generated file: rerun the script to change it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Row
     - Result
     - Value
   * - comparator
     - ss_hot_low
     - comparator_decision
     - met
     - 1.12724
   * - comparator
     - ss_hot_low
     - comparator_errors
     - met
     - 0
   * - comparator
     - ff_hot_low
     - comparator_decision
     - met
     - 0.77689
   * - comparator
     - ff_hot_low
     - comparator_errors
     - met
     - 0
   * - comparator
     - ff_cold_high
     - comparator_decision
     - met
     - 0.48294
   * - comparator
     - ff_cold_high
     - comparator_errors
     - met
     - 0
   * - comparator
     - ss_passives_low
     - comparator_decision
     - met
     - 1.26496
   * - comparator
     - ss_passives_low
     - comparator_errors
     - met
     - 0
   * - comparator
     - ff_passives_high
     - comparator_decision
     - met
     - 0.52534
   * - comparator
     - ff_passives_high
     - comparator_errors
     - met
     - 0
   * - resonator
     - ss_hot_low
     - resonator_coefficient
     - met
     - 0.00128847
   * - resonator
     - ff_hot_low
     - resonator_coefficient
     - met
     - 0.0016242
   * - resonator
     - ff_cold_high
     - resonator_coefficient
     - met
     - 0.00158645
   * - resonator
     - ss_passives_low
     - resonator_coefficient
     - met
     - 0.00154199
   * - resonator
     - ff_passives_high
     - resonator_coefficient
     - met
     - 0.00180601
   * - ota_loop
     - ss_hot_low
     - ota_phase_margin
     - met
     - 104.203
   * - ota_loop
     - ss_hot_low
     - ota_cm_phase_margin
     - met
     - 118.556
   * - ota_loop
     - ss_hot_low
     - ota_startup
     - met
     - 6
   * - ota_loop
     - ss_hot_low
     - ota_hold_phase_margin
     - met
     - 67.2462
   * - ota_loop
     - ff_hot_low
     - ota_phase_margin
     - met
     - 97.2524
   * - ota_loop
     - ff_hot_low
     - ota_cm_phase_margin
     - met
     - 109.846
   * - ota_loop
     - ff_hot_low
     - ota_startup
     - met
     - 5
   * - ota_loop
     - ff_hot_low
     - ota_hold_phase_margin
     - met
     - 78.0166
   * - ota_loop
     - ff_cold_high
     - ota_phase_margin
     - met
     - 94.2781
   * - ota_loop
     - ff_cold_high
     - ota_cm_phase_margin
     - met
     - 98.2828
   * - ota_loop
     - ff_cold_high
     - ota_startup
     - met
     - 6
   * - ota_loop
     - ff_cold_high
     - ota_hold_phase_margin
     - met
     - 80.5528
   * - ota_loop
     - ss_passives_low
     - ota_phase_margin
     - met
     - 86.5562
   * - ota_loop
     - ss_passives_low
     - ota_cm_phase_margin
     - met
     - 99.6449
   * - ota_loop
     - ss_passives_low
     - ota_startup
     - met
     - 7
   * - ota_loop
     - ss_passives_low
     - ota_hold_phase_margin
     - met
     - 50.4567
   * - ota_loop
     - ff_passives_high
     - ota_phase_margin
     - met
     - 94.4964
   * - ota_loop
     - ff_passives_high
     - ota_cm_phase_margin
     - met
     - 101.927
   * - ota_loop
     - ff_passives_high
     - ota_startup
     - met
     - 7
   * - ota_loop
     - ff_passives_high
     - ota_hold_phase_margin
     - met
     - 83.0563
   * - integrator
     - ss_hot_low
     - integrator_gain
     - met
     - 74.8192
   * - integrator
     - ss_hot_low
     - integrator_sample_error
     - met
     - 0.076
   * - integrator
     - ff_hot_low
     - integrator_gain
     - met
     - 73.7136
   * - integrator
     - ff_hot_low
     - integrator_sample_error
     - met
     - 0.139
   * - integrator
     - ff_cold_high
     - integrator_gain
     - met
     - 89.9448
   * - integrator
     - ff_cold_high
     - integrator_sample_error
     - met
     - 0.075
   * - integrator
     - ss_passives_low
     - integrator_gain
     - met
     - 82.5843
   * - integrator
     - ss_passives_low
     - integrator_sample_error
     - met
     - 0.039
   * - integrator
     - ff_passives_high
     - integrator_gain
     - met
     - 83.2857
   * - integrator
     - ff_passives_high
     - integrator_sample_error
     - met
     - 0.1205
