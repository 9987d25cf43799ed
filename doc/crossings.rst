Crossings
=========

Beyond the five corners, each block's shortest bench was run once at the crossings that the
specification's ranges allow, by ``make crossings`` (configuration ``benches/crossings.toml``),
outside CI, on the design of the landing that holds the clamp driver's gate at VSS in
power-down.  The benches simulate the extracted core and buffer with the other blocks from their
schematics (``buf_loop`` and ``buf_range`` the extracted buffer alone, ``pixel_paths`` the pixel
and bias from their schematics).  Every row held, and SEL's gate path stayed under the
project's 0.01 V/V.  The command exits with an error
because signoff also holds the read to ``read_typical`` (0.5 V), a row of the typical corner
alone, which the slow crossings miss (0.466 V at x_ss_cold_high_supply and 0.495 V at
x_ff_cold_slow_passives); ``read_corners`` (0.45 V) holds at all four.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDDA, VDDD, temperature, passives
     - Reason
   * - x_ss_cold_high_supply
     - ss, 3.6 V, 1.62 V, 0 C, high
     - slow and cold, and low VDDD with high VDDA for the shifters
   * - x_ff_hot_low_supply
     - ff, 3.0 V, 1.62 V, 85 C, low
     - fast and hot at low supply
   * - x_ss_hot_fast_passives
     - ss, 3.0 V, 1.62 V, 85 C, low
     - passives against transistors
   * - x_ff_cold_slow_passives
     - ff, 3.6 V, 1.98 V, 0 C, high
     - passives against transistors

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - x_ss_cold_high_supply
     - x_ff_hot_low_supply
     - x_ss_hot_fast_passives
     - x_ff_cold_slow_passives
   * - ``sink_sweep`` (flatness, %)
     - 0.0016
     - 0.0021
     - 0.0021
     - 0.0016
   * - ``boost_loop`` (worst phase margin, deg)
     - 67.7
     - 65.7
     - 66.4
     - 67.0
   * - ``buf_loop`` (phase margin, deg)
     - 72.5
     - 74.0
     - 73.8
     - 72.7
   * - ``read`` (swing, V)
     - 0.466
     - 0.661
     - 0.613
     - 0.495
   * - ``settle`` (error, mV)
     - 0.008
     - 0.170
     - 0.176
     - 0.007
   * - ``startup`` (worst error, %)
     - 1.4e-5
     - 1.2e-5
     - 1.4e-5
     - 5.4e-5
   * - ``startup`` (first dark OUT against the second, worst order, mV)
     - 0.68
     - 1.43
     - 2.84
     - 0.33
   * - ``pixel_paths`` (SEL's gate to the column, V/V)
     - 0.0045
     - 0.0059
     - 0.0055
     - 0.0045
   * - ``buf_range`` (buffer input range, V)
     - 0.747 to 3.399
     - 0.583 to 2.789
     - 0.611 to 2.781
     - 0.713 to 3.403

The shifter alone was also run at these crossings during its sizing, outside the project's
benches, for its delay, the overlap of OUT and OUTB, and start-up in both supply orders.
