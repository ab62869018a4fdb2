Crossings
=========

Each block's short bench, and the chain's sp and noise benches, were run at the
crossings of the specification's ranges that the five sign-off corners do not reach.
The rows are the blocks' budgets from the architecture, kept in the configuration
signoff/komet_rx_crossings.toml, which CI also runs. The figures are from the
schematic, with every block simulated from its SPICE netlist, from

::

   make crossings

which runs ``signoff run signoff/komet_rx_crossings.toml`` (signoff 1.6c, 45 s on
8 cores). The table is from that run inside .ci/run on a clean clone.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
     - HBT
   * - ss_cold_low
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - bcs
   * - ss_fast_passives
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - wcs
   * - ff_slow_passives
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - bcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Status
   * - Chain S11, 8 to 12 GHz
     - at most -7 dB
     - -12.70 dB
     - ss_fast_passives
     - met
   * - Chain S21 at 10 GHz
     - at least 10 dB
     - 12.73 dB
     - ss_fast_passives
     - met
   * - Chain noise figure at 10 GHz
     - at most 6 dB
     - 4.92 dB
     - ss_fast_passives
     - met
   * - Receive arm loss at 10 GHz
     - at most 1.2 dB
     - 1.48 dB
     - ss_fast_passives
     - missed
   * - Switch isolation, transmit state
     - at least 20 dB
     - 37.8 dB
     - ss_fast_passives
     - met
   * - LNA gain into the gain stage
     - at least 9 dB
     - 9.11 dB
     - ss_fast_passives
     - met
   * - LNA noise figure
     - at most 3 dB
     - 2.86 dB
     - ss_fast_passives
     - met
   * - LNA base time constant
     - at most 5 ns
     - 4.19 ns
     - ff_slow_passives
     - met
   * - Gain stage gain into 50 ohm
     - at least 4.5 dB
     - 3.59 dB
     - ss_fast_passives
     - missed
   * - Gain stage noise figure
     - at most 6.5 dB
     - 7.04 dB
     - ss_fast_passives
     - missed
   * - Gain stage mu, 0.1 to 40 GHz
     - at least 1
     - 1.100
     - ss_cold_low
     - met
   * - Bias mirrors within 2 % after en
     - at most 5 ns
     - 5.19 ns
     - ss_fast_passives
     - missed
   * - LNA replica settled after pchg rises
     - at most 3 ns
     - 4.36 ns
     - ss_cold_low
     - missed
   * - Bias current, ramp and 20 ns after en
     - at least 5 uA
     - 74.2 uA
     - ff_slow_passives
     - met
   * - Start-up current after settling
     - at most 1 % of iref
     - 0.007 %
     - ff_hot_low
     - met
   * - Bias loop phase margin
     - at least 45 degrees
     - 61.2 degrees
     - ff_slow_passives
     - met

The first run found the start-up held on at ff_slow_passives (94 % of iref through
the start device, and no loop margin to read). That was mended in bias_gm, and the
case is kept as the row bias_release.

Misses kept as listed rows
--------------------------

Five block budgets are missed, and each stands in signoff/pending. None of them stops
the chain from meeting the specification's limits at the same crossing.

* The receive arm loses 1.48 dB at ss_fast_passives. Slow MOS at 85 C and 1.08 V
  raise the on-resistance of the two series devices, and the receive shunt, widened
  to 140 um for isolation after extraction, adds off capacitance at rx. A wider series
  arm would load the antenna with more off capacitance in transmit, and the chain's
  S21 is 12.73 dB there.
* The gain stage gives 3.59 dB and 7.04 dB of noise figure at ss_fast_passives,
  because its load resistor reads low with fast passives while the HBT is slow and hot.
  The chain's noise figure is 4.92 dB there against 6 dB.
* The bias mirrors settle in 5.19 ns at ss_fast_passives against 5 ns, and the LNA
  replica node in 4.36 ns at ss_cold_low against 3 ns. Both are inside the precharge
  window of about 20 ns, and the wake bench at slow_cold (the same process, supply and
  temperature as ss_cold_low) wakes in 21.1 ns.
