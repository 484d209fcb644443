Crossings
=========

Each block's bench was run at the corners below, which lie outside the three corners of CI,
on the netlists that the modulator's configuration simulates (the drawn integrator from its
extraction, the other blocks on the schematic). The table was written by ``scripts/crossings.py``
from a run of commit c3648af (``make crossings``). Generated file: rerun the script to change it.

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
   * - clockgen
     - ss_hot_low
     - clockgen_gap
     - met
     - 3.1923
   * - clockgen
     - ss_hot_low
     - clockgen_estimation
     - met
     - 76.313
   * - clockgen
     - ss_hot_low
     - clockgen_bottom_plate
     - met
     - 1.2547
   * - clockgen
     - ss_hot_low
     - clockgen_edge
     - met
     - 0.787763
   * - clockgen
     - ss_hot_low
     - clockgen_subphase_order
     - met
     - 3.5883
   * - clockgen
     - ss_hot_low
     - clockgen_cls_off
     - met
     - 0.999996
   * - clockgen
     - ff_hot_low
     - clockgen_gap
     - met
     - 3.3979
   * - clockgen
     - ff_hot_low
     - clockgen_estimation
     - missed
     - 67.411
   * - clockgen
     - ff_hot_low
     - clockgen_bottom_plate
     - met
     - 1.3067
   * - clockgen
     - ff_hot_low
     - clockgen_edge
     - met
     - 0.639528
   * - clockgen
     - ff_hot_low
     - clockgen_subphase_order
     - met
     - 2.6198
   * - clockgen
     - ff_hot_low
     - clockgen_cls_off
     - met
     - 0.999993
   * - clockgen
     - ff_cold_high
     - clockgen_gap
     - met
     - 3.8523
   * - clockgen
     - ff_cold_high
     - clockgen_estimation
     - met
     - 92.3744
   * - clockgen
     - ff_cold_high
     - clockgen_bottom_plate
     - met
     - 1.7299
   * - clockgen
     - ff_cold_high
     - clockgen_edge
     - met
     - 0.516082
   * - clockgen
     - ff_cold_high
     - clockgen_subphase_order
     - met
     - 1.8809
   * - clockgen
     - ff_cold_high
     - clockgen_cls_off
     - met
     - 0.999996
   * - clockgen
     - ss_passives_low
     - clockgen_gap
     - met
     - 3.1762
   * - clockgen
     - ss_passives_low
     - clockgen_estimation
     - met
     - 72.9542
   * - clockgen
     - ss_passives_low
     - clockgen_bottom_plate
     - met
     - 1.1734
   * - clockgen
     - ss_passives_low
     - clockgen_edge
     - met
     - 0.872691
   * - clockgen
     - ss_passives_low
     - clockgen_subphase_order
     - met
     - 3.7546
   * - clockgen
     - ss_passives_low
     - clockgen_cls_off
     - met
     - 0.999996
   * - clockgen
     - ff_passives_high
     - clockgen_gap
     - met
     - 4.7311
   * - clockgen
     - ff_passives_high
     - clockgen_estimation
     - met
     - 95.8037
   * - clockgen
     - ff_passives_high
     - clockgen_bottom_plate
     - met
     - 2.048
   * - clockgen
     - ff_passives_high
     - clockgen_edge
     - met
     - 0.519911
   * - clockgen
     - ff_passives_high
     - clockgen_subphase_order
     - met
     - 2.051
   * - clockgen
     - ff_passives_high
     - clockgen_cls_off
     - met
     - 0.999992
   * - resonator
     - ss_hot_low
     - resonator_coefficient
     - met
     - 0.00173619
   * - resonator
     - ff_hot_low
     - resonator_coefficient
     - met
     - 0.00173716
   * - resonator
     - ff_cold_high
     - resonator_coefficient
     - met
     - 0.00173964
   * - resonator
     - ss_passives_low
     - resonator_coefficient
     - met
     - 0.00155664
   * - resonator
     - ff_passives_high
     - resonator_coefficient
     - met
     - 0.00193514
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
     - 97.2523
   * - ota_loop
     - ff_hot_low
     - ota_cm_phase_margin
     - met
     - 110.062
   * - ota_loop
     - ff_hot_low
     - ota_startup
     - met
     - 5
   * - ota_loop
     - ff_hot_low
     - ota_hold_phase_margin
     - met
     - 78.0183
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
     - 50.4575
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
     - 72.3541
   * - integrator
     - ss_hot_low
     - integrator_sample_error
     - met
     - 0.078
   * - integrator
     - ff_hot_low
     - integrator_gain
     - met
     - 71.4075
   * - integrator
     - ff_hot_low
     - integrator_sample_error
     - met
     - 0.0885
   * - integrator
     - ff_cold_high
     - integrator_gain
     - met
     - 87.417
   * - integrator
     - ff_cold_high
     - integrator_sample_error
     - met
     - 0.027
   * - integrator
     - ss_passives_low
     - integrator_gain
     - met
     - 79.1896
   * - integrator
     - ss_passives_low
     - integrator_sample_error
     - met
     - 0.05
   * - integrator
     - ff_passives_high
     - integrator_gain
     - met
     - 79.4132
   * - integrator
     - ff_passives_high
     - integrator_sample_error
     - met
     - 0.046
