.. Written by atrpga/datasheet.py from the sign-off's values; do not edit.

Figures of the clean-clone .ci/run of 036df3d.

``signoff/atrpga.toml``

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 22 16 16

   * - row
     - limit
     - tt
     - worst corner
     - source
     - status
   * - function_typical
     - at most 0.5 dB
     - 0.317
     - 0.317 at tt
     - extracted
     - met
   * - function
     - at most 2 dB
     - 0.317
     - 1.87 at ss_hot
     - extracted
     - met
   * - step_error
     - at most 0.25 dB
     - 0.06
     - 0.0756 at ff_hot
     - extracted
     - met
   * - settle_time
     - at most 1 us
     - 0.0934
     - 0.159 at ss_hot (vdd=1.08)
     - extracted
     - met
   * - settle_cm
     - at most 50 mV
     - 15.5
     - 17.3 at ff_cold (vdd=1.08)
     - extracted
     - met
   * - lv_yield
     - at least 0.95
     - -
     - 1 at ss_cold (mean of 40 samples)
     - extracted
     - met
   * - noise
     - at most 35 nV/rtHz
     - 33.9
     - 38.4 at ff_hot
     - extracted
     - pending
   * - supply_current
     - at most 3.2 mA
     - 3.18
     - 3.18 at tt
     - extracted
     - met
   * - bw_min
     - at least 10 MHz
     - 20.8
     - 12.6 at ss_hot
     - extracted
     - met
   * - bw_ratio
     - at most 1.35
     - 1.24
     - 1.29 at ff_hot
     - extracted
     - met
   * - phase_margin
     - at least 55 deg
     - 64.2
     - 60.8 at ff_cold
     - extracted
     - met
   * - startup
     - at most 10 us
     - 3.48
     - 6.19 at ss_cold
     - extracted
     - met
   * - model_bw
     - at most 10 %
     - 3.22
     - 4.29 at ss_hot
     - model against extracted
     - met
   * - logic_bench
     - at most 0
     - 0
     - 0 at tt
     - gate netlist (Icarus)
     - met
   * - logic_reset
     - at most 0
     - 0
     - 0 at tt
     - gate netlist (Icarus)
     - met
   * - flow_violations
     - at most 0
     - 0
     - 0 at tt
     - routed (OpenROAD)
     - met
   * - flow_slack_slow
     - at least 0 ns
     - 1.6
     - 1.6 at tt
     - routed (OpenROAD)
     - met
   * - flow_slack_fast
     - at least 0 ns
     - 0.304
     - 0.304 at tt
     - routed (OpenROAD)
     - met
   * - hd3
     - at most -50 dBc
     - -
     - -64.4 at ss_cold
     - extracted
     - stretch, met
   * - settle_time_fast
     - at most 0.2 us
     - 0.0934
     - 0.159 at ss_hot (vdd=1.08)
     - extracted
     - stretch, met
   * - noise_stage2
     - at most 8 nV/rtHz
     - 12.6
     - 15.3 at ff_hot
     - extracted
     - pending
   * - settle_time_down
     - at most 1 us
     - 0.289
     - 0.429 at ss_hot (vdd=1.08)
     - extracted
     - met
   * - settle_cm_down
     - at most 50 mV
     - 16.9
     - 27.8 at ss_cold (vdd=1.08)
     - extracted
     - met
   * - settle_pg
     - at most 6.5 mV
     - 1.28
     - 1.5 at ss_cold (vdd=1.08)
     - extracted
     - met
   * - steer_lead
     - at least 0 ns
     - 3.65
     - 1.71 at ff_hot (vdd=1.08)
     - extracted
     - met
   * - hd3_low_100k
     - at most -50 dBc
     - -65.7
     - -53.2 at ff_hot
     - extracted
     - met
   * - hd3_low_1m
     - at most -50 dBc
     - -67.1
     - -56.7 at ss_hot
     - extracted
     - met
   * - idd_off
     - at most 5 uA
     - 0.131
     - 1.36 at ff_hot
     - extracted
     - met
   * - saturation
     - at least 0 mV
     - 14
     - 6.51 at ss_cold (vdd=1.08)
     - extracted
     - met
   * - function_low_vdd
     - at most 2 dB
     - 0.526
     - 1.18 at ff_hot (vdd=1.08)
     - extracted
     - met
   * - step_error_low_vdd
     - at most 0.25 dB
     - 0.0699
     - 0.139 at ff_hot (vdd=1.08)
     - extracted
     - met

``signoff/atrpga_core.toml``

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 22 16 16

   * - row
     - limit
     - tt
     - worst corner
     - source
     - status
   * - bank_group_error
     - at most 1 %
     - 0.155
     - 0.163 at ff_hot
     - extracted
     - met
   * - ota_c_loop_gain
     - at least 60 V/V
     - 217
     - 115 at ff_hot
     - extracted
     - met
