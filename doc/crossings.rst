Crossings
=========

Each block's short bench, and the chain's sp and noise benches, were run at the
crossings of the specification's ranges that the five sign-off corners do not reach.
The rows are the blocks' budgets from the architecture, kept in the configuration
signoff/komet_rx_crossings.toml, which CI also runs. The figures are from the
schematic, with every block simulated from its SPICE netlist, from

::

   make crossings

which runs ``signoff run signoff/komet_rx_crossings.toml`` (signoff 1.6c, about a
minute on 8 cores). The table is from that run inside .ci/run on a clean clone of commit
81962ad, the run named in the README.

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
     - -10.08 dB
     - ff_hot_low
     - met
   * - Chain S21 at 10 GHz
     - at least 10 dB
     - 14.36 dB
     - ss_fast_passives
     - met
   * - Chain noise figure at 10 GHz
     - at most 6 dB
     - 4.38 dB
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
     - 9.61 dB
     - ss_fast_passives
     - met
   * - LNA noise figure
     - at most 3 dB
     - 2.04 dB
     - ss_fast_passives
     - met
   * - LNA base time constant
     - at most 5 ns
     - 4.64 ns
     - ff_slow_passives
     - met
   * - Gain stage gain into 50 ohm
     - at least 4.5 dB
     - 5.32 dB
     - ss_fast_passives
     - met
   * - Gain stage noise figure
     - at most 6.5 dB
     - 7.68 dB
     - ss_fast_passives
     - missed
   * - Gain stage mu, 0.1 to 40 GHz
     - at least 1
     - 1.063
     - ss_cold_low
     - met
   * - Bias mirrors within 2 % after en
     - at most 5 ns
     - 4.65 ns
     - ss_fast_passives
     - met
   * - LNA replica settled after pchg rises
     - at most 3 ns
     - 3.74 ns
     - ss_cold_low
     - missed
   * - Bias current, ramp and 20 ns after en
     - at least 5 uA
     - 74.2 uA
     - ff_slow_passives
     - met
   * - Start-up current after settling
     - at most 1 % of iref
     - 0.010 %
     - ff_hot_low
     - met
   * - Bias loop phase margin
     - at least 45 degrees
     - 54.3 degrees
     - ff_slow_passives
     - met

The first run found the start-up held on at ff_slow_passives (94 % of iref through
the start device, and no loop margin to read). That was mended in bias_gm, and the
case is kept as the row bias_release.

Misses kept as listed rows
--------------------------

The bias mirrors first settled in 5.19 ns at ss_fast_passives. In `signoff sim` runs of
bias_gm_block on a copy of commit 63731bf (schematic), a larger gate-line kick made that
corner slower (6.71 ns at 1.2 pF), and a wider start device too (5.56 ns). The kick was
cut from 0.6 pF to 0.22 pF, which settled the mirrors in 4.50 ns at worst. The 4 mA gain
stage then doubled its mirror output and widened the fast-charge feed, and the mirrors
took 5.31 ns at ss_cold_low. Kicks of 0.15 to 0.5 pF moved that by under 0.15 ns, while a
start device of 1.5 um in place of 1 um settles them in 4.65 ns at worst (bias_gm_block
on the circuits of f9cf3dd, schematic), with the loop's phase margin at 54.3 degrees at
ff_slow_passives.

Three block budgets are still missed. Each was tried three times on a copy of the
project, and each attempt is recorded in doc/attempts/ with its change and figures and
named in the row's out_of_reach. The rows stand in signoff/pending, unmet, with the
figure of the design as built. None of them stops the chain from meeting the
specification's limits at the same crossing.

* The receive arm loses 1.48 dB at ss_fast_passives. About 0.4 dB of that is mismatch
  from the off capacitances at ant and rx, which a wider series arm does not remove
  (1.31 dB at 400 um), and a narrower receive shunt costs the isolation that the
  extracted switch needs. The chain's S21 is 14.36 dB there.
* The gain stage's noise figure is 7.68 dB at ss_fast_passives against 6.5 dB. The three
  attempts were made on the bare 2 mA stage (7.04 dB as built then), and the degenerated
  4 mA stage, whose gain of 5.32 dB meets its own budget, is no quieter. Its base feed
  went from 2 to 0.5 kohm for the intercept, which took it from 7.13 dB. The chain's
  noise figure is 4.38 dB there against 6 dB.
* The LNA replica node settles in 3.74 ns at ss_cold_low against 3 ns. Each base holds
  about 1.3 pC at -40 C, so 3 ns needs 0.45 mA a base, and a fast-feed mirror that large
  loads the bias gate line until the mirrors miss their own 5 ns, whatever the kick.
  Both steps lie inside the precharge window of about 20 ns, and the wake bench wakes
  within 21.6 ns at every sign-off corner, slow_cold (the same process, supply and
  temperature) included.
