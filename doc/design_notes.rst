Design notes
============

Each failure met while designing the macro is kept here with its cause and its fix.
Figures are from the schematic, in the run named beside them.

Bias loop ringing after enable
------------------------------

The first cut of bias_gm rang after en rose, because the sense node of the
constant-gm loop has high gain and nothing set its phase. A zero of 20 kohm and 0.5 pF
(near 16 MHz) was placed on the sense node. The bias_block bench at tt now shows 1.5 %
peak-to-peak on ib_lna from 100 to 120 ns after the enable step.

No operating point in the transmit state
----------------------------------------

The iso bench stopped at every corner with "The temperature limiting function
received NaN", then "timestep too small". With bias_en low, the bias mirror outputs
were held by nothing but leakage. At tt ib_lna and ib_gain floated near 0.45 V, with
the reference and main bases behind them, and ib_fast rose to 1.18 V. The solver met
npn13G2 at currents of a few picoamperes and found NaN in its self-heating limiter.

Three NMOS pull-downs now hold ib_lna, ib_gain and ib_fast at vss while en is low, so
every HBT base of the macro is at vss in power-down. That was enough at tt, slow_cold,
slow_hot and fast_hot. At fast_cold the first plain Newton step from zero still gave
NaN, so every bench starts its operating point with gmin stepping (the noopiter
option in the sign-off configuration). A global rshunt of 1e15 ohm also converged
the transmit state, but it stopped the startup transient at -40 C at the enable edge,
so it was not kept. Isolation then read 28.9 dB (slow_hot) to 31.8 dB (fast_cold).

Bias restart at -40 C
---------------------

Judged 20 ns after an enable step instead of 1.5 us after it, the bias does not
restart in time when cold. The startup bench gives 1.29 uA at tt and -40 C (82.5 uA
only after 200 ns) and 0.30 uA at slow_cold, against 5 uA and a wake budget of 5 ns
for the bias. The kick capacitor does not take the gate line to its operating level
and the start-up path does not conduct. This is open, and the bias_startup row is
pending until the start-up is redesigned.
