Drawn core
==========

The switch, LNA and gain stage are drawn as three cells by short gdstk scripts in
layout/, and komet_rx_core places and wires them. The decoupling bank is drawn as a
fourth cell, supply_decap, and checked with the core in signoff/komet_rx_core.toml. Every device is a kit PCell,
generated one size at a time in KLayout (layout/pcell.py) and placed with straight
metal. `make` writes the GDS to build/gds/. The picture is made by
doc/plot_layout.py from that GDS.

.. image:: komet_rx_core.png

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - trx_switch
     - 133.2 x 178.5 um
     - 23767 um2
   * - lna
     - 145.5 x 41.5 um
     - 6041 um2
   * - gain_stage
     - 136.7 x 45.5 um
     - 6222 um2
   * - komet_rx_core
     - 323.2 x 215.7 um
     - 69710 um2
   * - supply_decap
     - 225.4 x 137.2 um
     - 30922 um2

Floorplan
---------

The switch fills the west half, with ant on the west edge, tx on the north edge and rx
on the south edge. Its receive and transmit rows face each other across a row of
substrate ties, and every device sits in its own isolbox with its gate, body and n-well
resistors in a column beside it. Each ring is tied by an ntap1 just outside the isolbox
marker, because the kit's LVS deck reads no well tap under it. The series and shunt
devices are the kit's rfnmos, whose source and drain stripes are combed out to spines on
Metal2, stacked up to Metal5 past the rows. The receive shunt's vss spine opens onto a
plate from Metal2 to TopMetal1, 26.5 um wide, which runs to the switch's vss pin on its
east edge.

Supplies run as stacked pairs, vss on Metal5 under vdd on TopMetal1, 1.34 um apart: a
channel pair between the switch and the amplifiers, a band between the LNA and the gain
stage, a column beside the gain stage on the east edge, and two arms west over the
switch's resistor fields. vss is brought out on TopMetal2 pads beside ant on the west
edge and beside out and d2 on the east edge, which are the RF ports' grounds. Each block
joins the pairs through via stacks as large as its neighbours allow.

The LNA lies along the south edge, its eight main HBTs in two rows with the four mirror
references at the centre, Cin on the west end (b1) and Cf on the east end. Its emitters
rise on filled stacks to one TopMetal2 plate over the array and down to e1, and its
2.2 pF decap lies over the load. The gain stage stands above it, turned so that its input
faces the LNA's o1 and its output edge faces east. Its four main HBTs sit in one row with
their two replicas in the middle (q1 q2 qref1 qref2 q3 q4), the ten degeneration
resistors along the row, and the 2 pF decap over both. The cascode (400 um in 100 fingers
of 4 um) and its reference MOS (40 um in 10 fingers of 4 um) lie side by side in one
orientation, each in its own isolbox, a ratio of ten at one finger width. The emitters
reach a TopMetal2 landing on the east edge, which the core carries to the east vss pad.
o1 joins the two stages on TopMetal2. The coil pins (rx, b1, e1, d2) and the RF ports are
on TopMetal2 at the edges, and every port and probed net is labelled on its metal.

The decoupling bank, supply_decap, is a cell of its own beside the core: six cap_cmim of
66 x 66 um with their bottom plates on one Metal5 sheet, their top plates on one
TopMetal1 sheet (vdd), and an rsil of 10 x 7.2 um from the Metal5 sheet to vss.

Extraction
----------

Magic can't extract isolbox, so trx_switch, gain_stage and komet_rx_core are extracted
by layout/extract.py. It takes the devices from the kit's KLayout LVS deck on a flat copy
of the cell, joins each isolbox's n-well terminal to the n-well drawn over its ring, and
adds each net's wiring capacitance from Magic's capacitance-only extraction of the same
GDS, to vss and between nets. Its netlist says so in its first line. It leaves out wire
resistance, and the capacitance of nets that have no metal. The lna has no isolbox and is
extracted by Magic through signoff.

.. list-table::
   :header-rows: 1

   * - Cell
     - Wiring capacitance kept
     - Magic's
   * - trx_switch
     - 803 fF
     - 1023 fF
   * - gain_stage
     - 431 fF
     - 443 fF
   * - komet_rx_core
     - 2107 fF
     - 2355 fF
   * - lna
     - Magic's own, 220 fF
     -

The first three lines are from the extraction script's report in `make` on commit
ccbc0ef. The lna's figure is signoff's pex of that cell alone, in a scratch
configuration of kind analog that is not kept in the project, on the same commit. The
decoupling bank is extracted by Magic through signoff, and checked by DRC, LVS and pex
with the core in signoff/komet_rx_core.toml.

LVS of the cells that hold isolbox can't run in signoff 1.6c, which refuses isolbox in a
schematic. The pex check, which matches the project's extraction against the schematic,
passes for all three. With the receive shunt's ground strap and the return plate's hold on
its vss spine dropped (tests/faults/layout_shunt_strap.patch), pex refuses the extraction
because rx_shunt2's source is on a net of its own, but signoff counts that as an error,
not as a catch, so the fault stays on the pending list. The layout fault that a row
catches doubles every switch device's stripes on Metal3 to Metal5
(tests/faults/layout_stacked_stripes.patch): isolation falls to 19.15 dB at slow_cold and
18.46 dB at slow_hot (iso on a patched copy of ccbc0ef), under the 20 dB row.

Returns and supplies
--------------------

The sign-off netlists carry wiring capacitance only, and Magic extracts no inductance, so
every path that carries RF current is drawn so that its impedance at 10 GHz is small
against what it works with, and each is estimated from the drawing by layout/returns.py.
Its resistance is the squares of each segment at the kit's sheet resistance plus its via
cuts at the kit's cut resistance, both read from the kit's Magic extraction rules. Its
inductance is the partial self-inductance of each straight run, with the mutual
inductance of its return where the two run as a stacked pair, from the conductor heights
of the kit's typical ITF stack. Every figure below is an estimate. Where a path's
inductance is counted in an outside coil (the receive arm in the base coil, the LNA's
emitter route in the emitter coil) the coil is made smaller by it and only the
resistance is held to the limit.

The LNA's input (Cin, Cf and the base feed, d349c03) and the gain stage's base feed
(38074dc) were redrawn since, with no RF path moved, and ``python3 layout/returns.py``
prints the same table on ac8777c. The table is printed on commit 83a8be2:

::

   RF current paths at 10 GHz (estimates from the drawn geometry)
   path                                   R ohm    L pH  |Z| ohm   limit  held     against
   switch, receive shunt to vss           0.348    18.1     1.19    1.80  |Z|      shunt on resistance, 2 x 9 ohm
   core, switch vss pin to strap          0.006     1.3     0.08    1.80  |Z|      shunt on resistance, 2 x 9 ohm (drawn by the core)
   switch, ant to rx                      0.585    55.4     3.53    0.62  R        receive arm on resistance, 2 x 3.1 ohm; L counted in l_base
   switch, ant to tx                      1.232    55.5     3.70    2.90  R        transmit arm on resistance, 3 x 9.7 ohm; L counted in the transmit port's match
   lna, emitters to e1                    0.128    12.5     0.80    0.65  R        1/gm of 6.5 ohm and the 80 pH coil; L counted in l_emitter
   lna, load vdd to decap                 0.297     0.6     0.30    0.50  |Z|      68 ohm load
   lna, decap vss to ties                 0.269     2.3     0.30    0.50  |Z|      68 ohm load
   gain stage, emitters to vss pin        0.282     4.3     0.39    0.80  |Z|      1/gm of 6.5 ohm and the 5 ohm degeneration; 1.15 ohm with the core's part
   core, gain stage vss to east pin       0.006     4.8     0.30    0.35  |Z|      1/gm of 6.5 ohm and the 5 ohm degeneration; 1.15 ohm with the cell's part
   gain stage, load vdd to decap          0.336     1.8     0.35    0.50  |Z|      170 ohm load and the 0.7 nH choke
   gain stage, cascode gate to decap      0.324     5.5     0.47    0.50  |Z|      cascode gate, about 0.4 pF
   gain stage, vdd pin to decap           0.020     2.4     0.15    0.50  |Z|      170 ohm load and the 0.7 nH choke
   core, gain stage vdd join              0.005     0.3     0.02    0.50  |Z|      170 ohm load and the 0.7 nH choke
   core, lna vss join                     0.408     1.4     0.42    0.50  |Z|      68 ohm load
   core, lna vdd join                     0.396     0.7     0.40    0.50  |Z|      68 ohm load
   core, switch vss to the west vss pad   1.201    19.3     1.71    5.00  |Z|      the 50 ohm antenna port, a tenth of it

The decoupling bank is a cell beside the core, and its join to the core's pairs is left
to the level above, so it has no row here. It works against the supply lead's ring near
1 GHz, where a few hundred picohenries of join are small against its 5.9 ohm of damping,
while the caps beside each load carry the 10 GHz current (the rows above).

The core's short TopMetal2 run from the gain stage's landing to the east vss pad is over
its own share by inductance, while the gain stage's emitter path as a whole, cell and
core, is 0.29 ohm and 9.1 pH, 0.64 ohm at 10 GHz against 1.15 ohm. The LNA's emitter
route is 0.13 ohm against 0.65 ohm.

The returns bench puts these estimates into a copy of the extracted netlists (the shunt
return at the shunt's vss terminal, the emitter routes at the degeneration resistors and
at e1, the decap routes in series with each block's decap, the arms at rx and tx) and
runs sp, noise and iso beside the capacitance-only netlists, with the supply lead in
place. It is a command bench, because signoff takes no extracted netlist with inductors,
and runs by ``make returns`` outside CI. On commit fa14888:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, capacitance only
     - tt, with R and L
     - slow_hot, capacitance only
     - slow_hot, with R and L
   * - S21 at 10 GHz
     - 14.30 dB
     - 13.74 dB
     - 12.28 dB
     - 11.84 dB
   * - S11, 8 to 12 GHz
     - -8.56 dB
     - -9.58 dB
     - -9.14 dB
     - -10.16 dB
   * - mu, 0.1 to 40 GHz
     - 1.043
     - 1.047
     - 1.035
     - 1.040
   * - Noise figure at 10 GHz
     - 4.21 dB
     - 4.29 dB
     - 5.37 dB
     - 5.44 dB
   * - Isolation, transmit state
     - 26.26 dB
     - 25.05 dB
     - 24.32 dB
     - 23.35 dB

S21 falls by 0.56 and 0.44 dB and isolation by 1.21 and 0.97 dB, outside the 0.3 dB that
the design review asks, so the record stands on the pending list after three recorded
attempts (doc/attempts/returns_record_N.txt). Taken one place at a time at tt (scratch
copies of the bench's decks on a853e8d, the same drawing, not kept), the gain
stage's emitter route costs 0.31 dB of S21, mostly its 0.29 ohm, and the LNA's emitter
route 0.27 dB, of which 0.16 dB is the 12.5 pH that the capacitance-only netlist leaves
out of the emitter coil. The receive shunt's return costs 0.68 dB of isolation and the
receive arm 0.57 dB. S11 stays below -7 dB. With the returns put in, S21 at slow_hot is
still 0.84 dB above the 11 dB of the own row s21_margin.

signoff's own resistance extraction (parasitics = "rc" on the lna) was tried on a
scratch configuration. It costs about 1.2 s a run, but Magic ties every npn13G2
terminal to one point, so it overstates the base line and gives the emitter route no
resistance, and it was not kept in CI. It did find a 6.75 ohm via stack in the LNA's
input and 15 ohm of wiring in its mirror reference, both since redrawn
(doc/design_notes.rst).

What the extraction changed
---------------------------

This comparison is of the earlier design, with the bare 2 mA gain stage, the 1 nH choke,
the first drawing of the returns and an ideal supply. It was not rerun on the present
design. Both columns are whole `signoff run` results of commit f2a82d6 on a clean clone, with
signoff 1.6c. The circuits, layout and benches of bb595f7 differed from them only in
comments, and its worst figures agreed with the extracted column. The run in the README
is of a later commit, whose gate-line kick and sequencer changed the wake-up and sleep
rows slightly (24.9 ns and 2.90 uA at worst, extracted, in the .ci/run of f8ad09f). The extracted column is signoff/komet_rx.toml inside .ci/run, with
trx_switch, lna and gain_stage extracted. The schematic column is the same configuration
with the three blocks' layout entries removed, so that they are simulated from their
schematics, which carry no estimated wire loads once drawn (the nets between the blocks
keep theirs in both). Each figure is the worst over the five corners, or over the
samples for the mismatch rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - S11, 8 to 12 GHz
     - at most -7 dB
     - -12.92 dB (fast_hot)
     - -9.93 dB (fast_hot)
   * - S21 at 10 GHz
     - at least 10 dB
     - 12.11 dB (slow_hot)
     - 10.91 dB (slow_hot)
   * - S21 over mismatch
     - at least 10 dB
     - 13.77 dB
     - 11.44 dB
   * - mu, 0.1 to 40 GHz
     - at least 1
     - 1.098 (slow_hot)
     - 1.098 (slow_hot)
   * - Noise figure at 10 GHz
     - at most 6 dB
     - 4.83 dB (slow_hot)
     - 5.23 dB (slow_hot)
   * - Isolation, transmit state
     - at least 20 dB
     - 32.2 dB (slow_hot)
     - 24.0 dB (slow_hot)
   * - Wake-up
     - at most 40 ns
     - 23.9 ns (fast_cold)
     - 24.2 ns (fast_cold)
   * - Wake-up over mismatch
     - at most 40 ns
     - 25.0 ns
     - 26.2 ns
   * - S21 in time, typical
     - at least 10 dB
     - 14.16 dB
     - 13.00 dB
   * - S21 in time
     - at least 10 dB
     - 12.07 dB (slow_hot)
     - 10.88 dB (slow_hot)
   * - Active power, typical
     - at most 16 mW
     - 8.65 mW
     - 8.64 mW
   * - Power-down current at 85 C
     - below 10 uA
     - 2.85 uA (fast_cold)
     - 2.85 uA (fast_cold)

The rows of the bias alone (bias_startup, startup_release, bias_loop_margin) do not
change, because bias_gm is not drawn. The first extraction of the switch, with its
source and drain stripes doubled on Metal3, put 109 fF across each receive series device
and left 18.9 dB of isolation at slow_hot. The stripes are now on the PCell's Metal2
only (75 fF), and the receive shunt is 140 um instead of 70 um, which costs 0.01 dB of
S21 on the schematic.
