Crossings
=========

Each block's bench was run at the corners below, which lie outside the three corners of CI,
on the netlists that the modulator's configuration simulates (the drawn integrator from its
extraction, the other blocks on the schematic). The table was written by ``scripts/crossings.py``
from a run of commit 98d5dfb (``make crossings``). Generated file: rerun the script to change it.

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
     - 3.3524
   * - clockgen
     - ss_hot_low
     - clockgen_estimation
     - met
     - 81.958
   * - clockgen
     - ss_hot_low
     - clockgen_bottom_plate
     - met
     - 1.3146
   * - clockgen
     - ss_hot_low
     - clockgen_edge
     - met
     - 0.794687
   * - clockgen
     - ss_hot_low
     - clockgen_subphase_order
     - met
     - 1.6666
   * - clockgen
     - ss_hot_low
     - clockgen_cls_off
     - met
     - 0.999996
   * - clockgen
     - ff_hot_low
     - clockgen_gap
     - met
     - 3.4452
   * - clockgen
     - ff_hot_low
     - clockgen_estimation
     - met
     - 80.669
   * - clockgen
     - ff_hot_low
     - clockgen_bottom_plate
     - met
     - 1.382
   * - clockgen
     - ff_hot_low
     - clockgen_edge
     - met
     - 0.614181
   * - clockgen
     - ff_hot_low
     - clockgen_subphase_order
     - met
     - 1.1802
   * - clockgen
     - ff_hot_low
     - clockgen_cls_off
     - met
     - 0.999996
   * - clockgen
     - ff_cold_high
     - clockgen_gap
     - met
     - 3.9955
   * - clockgen
     - ff_cold_high
     - clockgen_estimation
     - met
     - 80.042
   * - clockgen
     - ff_cold_high
     - clockgen_bottom_plate
     - met
     - 1.8446
   * - clockgen
     - ff_cold_high
     - clockgen_edge
     - met
     - 0.499314
   * - clockgen
     - ff_cold_high
     - clockgen_subphase_order
     - met
     - 0.8158
   * - clockgen
     - ff_cold_high
     - clockgen_cls_off
     - met
     - 0.99999
   * - clockgen
     - ss_passives_low
     - clockgen_gap
     - met
     - 3.2662
   * - clockgen
     - ss_passives_low
     - clockgen_estimation
     - met
     - 81.15
   * - clockgen
     - ss_passives_low
     - clockgen_bottom_plate
     - met
     - 1.2274
   * - clockgen
     - ss_passives_low
     - clockgen_edge
     - met
     - 0.886358
   * - clockgen
     - ss_passives_low
     - clockgen_subphase_order
     - met
     - 1.6103
   * - clockgen
     - ss_passives_low
     - clockgen_cls_off
     - met
     - 0.999993
   * - clockgen
     - ff_passives_high
     - clockgen_gap
     - met
     - 4.902
   * - clockgen
     - ff_passives_high
     - clockgen_estimation
     - met
     - 81.525
   * - clockgen
     - ff_passives_high
     - clockgen_bottom_plate
     - met
     - 2.209
   * - clockgen
     - ff_passives_high
     - clockgen_edge
     - met
     - 0.524685
   * - clockgen
     - ff_passives_high
     - clockgen_subphase_order
     - met
     - 0.8933
   * - clockgen
     - ff_passives_high
     - clockgen_cls_off
     - met
     - 1
   * - resonator
     - ss_hot_low
     - resonator_coefficient
     - met
     - 0.000974493
   * - resonator
     - ff_hot_low
     - resonator_coefficient
     - met
     - 0.000977513
   * - resonator
     - ff_cold_high
     - resonator_coefficient
     - met
     - 0.000978993
   * - resonator
     - ss_passives_low
     - resonator_coefficient
     - met
     - 0.00089998
   * - resonator
     - ff_passives_high
     - resonator_coefficient
     - met
     - 0.00107095
   * - ota_loop
     - ss_hot_low
     - ota_phase_margin
     - met
     - 104.193
   * - ota_loop
     - ss_hot_low
     - ota_cm_phase_margin
     - met
     - 99.8385
   * - ota_loop
     - ss_hot_low
     - ota_startup
     - met
     - 8
   * - ota_loop
     - ss_hot_low
     - ota_hold_phase_margin
     - met
     - 67.331
   * - ota_loop
     - ff_hot_low
     - ota_phase_margin
     - met
     - 97.247
   * - ota_loop
     - ff_hot_low
     - ota_cm_phase_margin
     - met
     - 94.4204
   * - ota_loop
     - ff_hot_low
     - ota_startup
     - met
     - 8
   * - ota_loop
     - ff_hot_low
     - ota_hold_phase_margin
     - met
     - 78.052
   * - ota_loop
     - ff_cold_high
     - ota_phase_margin
     - met
     - 94.271
   * - ota_loop
     - ff_cold_high
     - ota_cm_phase_margin
     - met
     - 91.0866
   * - ota_loop
     - ff_cold_high
     - ota_startup
     - met
     - 9
   * - ota_loop
     - ff_cold_high
     - ota_hold_phase_margin
     - met
     - 80.5805
   * - ota_loop
     - ss_passives_low
     - ota_phase_margin
     - met
     - 86.8676
   * - ota_loop
     - ss_passives_low
     - ota_cm_phase_margin
     - met
     - 109.692
   * - ota_loop
     - ss_passives_low
     - ota_startup
     - met
     - 14
   * - ota_loop
     - ss_passives_low
     - ota_hold_phase_margin
     - met
     - 50.7135
   * - ota_loop
     - ff_passives_high
     - ota_phase_margin
     - met
     - 94.491
   * - ota_loop
     - ff_passives_high
     - ota_cm_phase_margin
     - met
     - 91.961
   * - ota_loop
     - ff_passives_high
     - ota_startup
     - met
     - 9
   * - ota_loop
     - ff_passives_high
     - ota_hold_phase_margin
     - met
     - 83.0665
   * - integrator
     - ss_hot_low
     - integrator_gain
     - met
     - 72.5539
   * - integrator
     - ss_hot_low
     - integrator_sample_error
     - met
     - 0.098
   * - integrator
     - ff_hot_low
     - integrator_gain
     - met
     - 71.5339
   * - integrator
     - ff_hot_low
     - integrator_sample_error
     - met
     - 0.1418
   * - integrator
     - ff_cold_high
     - integrator_gain
     - met
     - 79.6601
   * - integrator
     - ff_cold_high
     - integrator_sample_error
     - met
     - 0.048
   * - integrator
     - ss_passives_low
     - integrator_gain
     - met
     - 80.7979
   * - integrator
     - ss_passives_low
     - integrator_sample_error
     - met
     - 0.20775
   * - integrator
     - ff_passives_high
     - integrator_gain
     - met
     - 83.5048
   * - integrator
     - ff_passives_high
     - integrator_sample_error
     - met
     - 0.056
