.. written by doc/results.py from the signoff run at commit 44bec57 (2026-12-25)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Bench
     - Kind
     - Status
   * - lock_typical (ps)
     - at most 150
     - 58.53
     - 
     - 
     - loop
     - schematic, extracted prescaler
     - met
   * - lock_corners (ps)
     - at most 150
     - 58.53
     - 80.76
     - 72.96
     - loop
     - schematic, extracted prescaler
     - met
   * - power (mW)
     - at most 16
     - 5.028
     - 
     - 
     - loop
     - schematic, extracted prescaler
     - met
   * - model_agreement (%)
     - at most 20
     - 3.851
     - 4.109
     - 5.748
     - loop
     - schematic, extracted prescaler
     - met
   * - range_low (MHz)
     - at most 640
     - 435
     - 329.2
     - 611.3
     - vco
     - schematic, extracted prescaler
     - met
   * - range_high (MHz)
     - at least 1000
     - 1558.8
     - 1179.2
     - 2203.0
     - vco
     - schematic, extracted prescaler
     - met
   * - band_overlap (%)
     - at least 15
     - 47.2
     - 32.16
     - 58.58
     - vco
     - schematic, extracted prescaler
     - met
   * - ring_floor (MHz)
     - at least 250
     - 418.6
     - 313.9
     - 589.6
     - vco
     - schematic, extracted prescaler
     - met
   * - duty_low (%)
     - at least 47
     - 50.06
     - 49.76
     - 49.15
     - vco
     - schematic, extracted prescaler
     - met
   * - duty_high (%)
     - at most 53
     - 51.15
     - 50.59
     - 50.68
     - vco
     - schematic, extracted prescaler
     - met
   * - bandwidth_min (MHz)
     - at least 0.8
     - 1.439
     - 1.313
     - 1.418
     - model
     - model, from schematic block benches with the extracted prescaler
     - met
   * - bandwidth_max (MHz)
     - at most 2
     - 1.719
     - 1.652
     - 1.666
     - model
     - model, from schematic block benches with the extracted prescaler
     - met
   * - phase_margin (deg)
     - at least 50
     - 63.93
     - 62.25
     - 64.16
     - model
     - model, from schematic block benches with the extracted prescaler
     - met
   * - lock_time (us)
     - at most 16
     - 13.32
     - 13.32
     - 12.82
     - model
     - model, from schematic block benches with the extracted prescaler
     - met
   * - jitter (ps)
     - at most 15
     - 
     - 13.5
     - 
     - model
     - model, from schematic block benches with the extracted prescaler
     - met
   * - ref_spur (dBc), stretch
     - at most -35
     - -79.05
     - -80.86
     - -78.4
     - model
     - model, from schematic block benches with the extracted prescaler
     - printed, gates nothing
   * - lor_detect
     - at most 8
     - 7
     - 7
     - 7
     - lor
     - schematic, extracted prescaler, co-simulated RTL
     - met
   * - lor_handover
     - at least 0.45
     - 0.4874
     - 0.4909
     - 0.4913
     - lor
     - schematic, extracted prescaler, co-simulated RTL
     - met
   * - static_phase_error (ps)
     - at most 150
     - 112.5
     - 127.4
     - 93.64
     - pfdcp
     - schematic
     - met
   * - logic_setup_slack (ns)
     - at least 0
     - 0.0961
     - 
     - 
     - flow
     - routed logic, slow and fast Liberty
     - met
   * - logic_hold_slack (ns)
     - at least 0
     - 0.0965
     - 
     - 
     - flow
     - routed logic, slow and fast Liberty
     - met
   * - logic_route
     - at most 0
     - 0
     - 
     - 
     - flow
     - routed logic, slow and fast Liberty
     - met
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - logic
     - RTL
     - met
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - logic
     - RTL
     - met
   * - divide_100mhz, temp 125
     - 10
     - 
     - 
     - 10
     - div_100mhz
     - extracted prescaler, schematic counters
     - met
   * - divide_1150mhz
     - 10
     - 
     - 10
     - 
     - div_1150mhz
     - extracted prescaler, schematic counters
     - met
   * - divide_1300mhz
     - 10
     - 
     - 10
     - 
     - div_1300mhz
     - extracted prescaler, schematic counters
     - met
   * - mux_stopped_ring
     - 1
     - 1
     - 1
     - 1
     - outbuf
     - schematic
     - met
   * - mux_handover
     - at least 0.45
     - 0.498
     - 0.4974
     - 0.4986
     - outbuf
     - schematic
     - met
   * - mux_duty_error (%)
     - at most 1.5
     - 0.2223
     - 0.2289
     - 0.09863
     - outbuf
     - schematic
     - met
   * - mux_ring_enable_delay (ps)
     - at most 400
     - 214.1
     - 265.8
     - 174
     - outbuf
     - schematic
     - met
   * - pwd_threshold (ns)
     - 0.8 to 3
     - 1.5
     - 2.247
     - 1.031
     - pwd
     - schematic
     - met
   * - pwd_flags
     - 1
     - 1
     - 1
     - 1
     - pwd
     - schematic
     - met
   * - band_entry_shift (%)
     - at most 0.1
     - 
     - 0.02454
     - 
     - vco_entry
     - schematic, extracted prescaler
     - met
   * - model_gain_factor
     - 0.9 to 1.1
     - 1.004
     - 0.9845
     - 1.003
     - loop
     - schematic, extracted prescaler
     - met
   * - divider_held_modulus
     - at least 6
     - 6
     - 6
     - 6
     - div_held
     - extracted prescaler, schematic counters
     - met
   * - prescaler_ratios
     - 2
     - 2
     - 2
     - 2
     - presc45
     - extracted
     - met
