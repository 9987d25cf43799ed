Crossings
=========

Beyond the five corners, each block's shortest bench was run once at the crossings that the
specification's ranges allow, by ``make crossings`` (configuration ``benches/crossings.toml``),
outside CI, on the design of the landing that drew the buffer.  The benches simulate the extracted
core and buffer with the other blocks from their schematics (``buf_loop`` the extracted buffer
alone), and every figure met its row.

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
     - 75.3
     - 77.0
     - 76.5
     - 75.8
   * - ``read`` (swing, V)
     - 0.525
     - 0.688
     - 0.592
     - 0.579
   * - ``settle`` (error, mV)
     - 0.007
     - 0.169
     - 0.173
     - 0.007
   * - ``startup`` (worst error, %)
     - 5e-6
     - 8e-6
     - 9e-6
     - 5e-5

The shifter alone was also run at these crossings during its sizing, outside the project's
benches, for its delay, the overlap of OUT and OUTB, and start-up in both supply orders.
