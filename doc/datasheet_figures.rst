.. Written by atrpga/datasheet.py from the sign-off's values; do not edit.

Figures of the clean-clone .ci/run of commit 88e3ca3 (signoff run of both configurations, 14 min 21 s wall, 95 CPU-minutes on 8 cores).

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
     - 0.193
     - 0.193 at tt
     - extracted
     - met
   * - function
     - at most 2 dB
     - 0.193
     - 1.64 at ff_hot
     - extracted
     - met
   * - step_error
     - at most 0.25 dB
     - 0.0453
     - 0.0967 at ss_hot
     - extracted
     - met
   * - settle_time
     - at most 1 us
     - 0.0768
     - 0.103 at ss_hot (vdd=1.08)
     - extracted
     - met
   * - settle_cm
     - at most 50 mV
     - 16.9
     - 19.7 at ff_cold (vdd=1.08)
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
     - 38.8 at ff_hot
     - extracted
     - pending
   * - supply_current
     - at most 3.2 mA
     - 3.19
     - 3.19 at tt
     - extracted
     - met
   * - bw_min
     - at least 10 MHz
     - 18.5
     - 10.4 at ss_hot
     - extracted
     - met
   * - bw_ratio
     - at most 1.35
     - 1.23
     - 1.3 at ff_hot
     - extracted
     - met
   * - phase_margin
     - at least 55 deg
     - 61.7
     - 58.2 at ff_cold
     - extracted
     - met
   * - startup
     - at most 10 us
     - 3.41
     - 5.69 at ss_cold
     - extracted
     - met
   * - model_bw
     - at most 10 %
     - 4.54
     - 7.89 at ss_hot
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
     - -50.3 at ss_hot
     - extracted
     - stretch, met
   * - settle_time_fast
     - at most 0.2 us
     - 0.0768
     - 0.103 at ss_hot (vdd=1.08)
     - extracted
     - stretch, met
   * - noise_stage2
     - at most 8 nV/rtHz
     - 12.6
     - 15.6 at ff_hot
     - extracted
     - pending
   * - settle_time_down
     - at most 1 us
     - 0.32
     - 0.471 at ff_hot (vdd=1.08)
     - extracted
     - met
   * - settle_cm_down
     - at most 50 mV
     - 24.3
     - 32.8 at ss_cold (vdd=1.08)
     - extracted
     - met
   * - settle_pg
     - at most 6.5 mV
     - 1.3
     - 1.49 at ss_cold (vdd=1.08)
     - extracted
     - met
   * - steer_lead
     - at least 0 ns
     - 3.65
     - 1.71 at ff_hot (vdd=1.08)
     - extracted
     - met
   * - idd_off
     - at most 5 uA
     - 0.0434
     - 0.479 at ff_hot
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
     - 0.176
     - 0.274 at ff_hot
     - extracted
     - met
   * - ota_c_loop_gain
     - at least 60 V/V
     - 159
     - 66.1 at ff_hot
     - extracted
     - met
