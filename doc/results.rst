.. written by doc/results.py from the signoff run at commit 9209a52 (2026-12-25)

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
     - 59.21
     - 
     - 
     - loop
     - schematic, extracted prescaler
     - met
   * - lock_corners (ps)
     - at most 150
     - 59.21
     - 53.05
     - 73.28
     - loop
     - schematic, extracted prescaler
     - met
   * - power (mW)
     - at most 16
     - 5.107
     - 
     - 
     - loop
     - schematic, extracted prescaler
     - met
   * - model_agreement (%)
     - at most 20
     - 6.023
     - 4.436
     - 5.733
     - loop
     - schematic, extracted prescaler
     - met
   * - range_low (MHz)
     - at most 640
     - 423.6
     - 305.4
     - 613.3
     - vco
     - schematic, extracted prescaler
     - met
   * - range_high (MHz)
     - at least 1000
     - 1541.5
     - 1144.2
     - 2206.1
     - vco
     - schematic, extracted prescaler
     - met
   * - band_overlap (%)
     - at least 15
     - 49.89
     - 42.94
     - 58.36
     - vco
     - schematic, extracted prescaler
     - met
   * - ring_floor (MHz)
     - at least 250
     - 406.8
     - 288.6
     - 591.3
     - vco
     - schematic, extracted prescaler
     - met
   * - duty_low (%)
     - at least 47
     - 50.08
     - 49.75
     - 49.14
     - vco
     - schematic, extracted prescaler
     - met
   * - duty_high (%)
     - at most 53
     - 51.23
     - 50.72
     - 50.67
     - vco
     - schematic, extracted prescaler
     - met
   * - bandwidth_min (MHz)
     - at least 0.8
     - 1.406
     - 1.341
     - 1.424
     - model
     - model, from schematic block benches with the extracted prescaler
     - met
   * - bandwidth_max (MHz)
     - at most 2
     - 1.714
     - 1.741
     - 1.705
     - model
     - model, from schematic block benches with the extracted prescaler
     - met
   * - phase_margin (deg)
     - at least 50
     - 63.95
     - 61.72
     - 64.17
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
     - 13.28
     - 
     - model
     - model, from schematic block benches with the extracted prescaler
     - met
   * - ref_spur (dBc), stretch
     - at most -35
     - -78.79
     - -79.24
     - -78.41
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
     - 0.4864
     - 0.4867
     - 0.4917
     - lor
     - schematic, extracted prescaler, co-simulated RTL
     - met
   * - static_phase_error (ps)
     - at most 150
     - 110.2
     - 121.3
     - 93.36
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
     - 0.03519
     - 
     - vco_entry
     - schematic, extracted prescaler
     - met
   * - model_gain_factor
     - 0.9 to 1.1
     - 0.9535
     - 0.9999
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
