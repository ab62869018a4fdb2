Komet-Rx receive front-end
==========================

Komet-Rx is the receive front-end hard macro of an 8 to 12 GHz time-division backhaul
link chip in IHP SG13G2. The antenna port passes through a stacked series-shunt
transmit/receive switch into a resistive-feedback common-emitter LNA and an HBT gain
stage under an sg13_lv cascode, which drives a 50 ohm port. A constant-gm bias with
start-up sets every current, and a fast-charge path holds both amplifier bases at their
final voltage while the bias settles, so the macro reaches full gain within 40 ns of a
receive request. A sequencer clocked at 250 MHz orders bias enable, precharge release and
switch state, and keeps the analog blocks and its own registers quiet in power-down.

The base coil (0.645 nH), emitter coil (67.5 pH) and output choke (0.7 nH) are lumped
coils with a Q of 10 at 10 GHz outside the drawn core. The drawn routes to the base and
emitter coils add 55 pH and 12.5 pH, so the match sees 0.7 nH and 80 pH. The switch, LNA
and gain stage are drawn as one core, and a damped decoupling bank on vdd as a cell of its
own (doc/layout.rst). The bias, fast-charge path and sequencer are netlists.

Pins and supplies
-----------------

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - ant
     - RF
     - Antenna, 50 ohm, behind the pad and the kit's ESD pair (diodevdd_2kv, diodevss_2kv)
   * - tx
     - RF
     - Transmit port, 50 ohm, connected to ant in the transmit state
   * - out
     - RF
     - Receive output, 50 ohm, AC coupled
   * - vdd, vss
     - supply
     - Analog supply, 1.08 to 1.32 V. vdd is assumed to arrive through a bond wire and
       pad of at most 1 nH and 0.5 ohm, which every RF bench carries. vss is the RF ground,
       with TopMetal2 pads beside ant and beside out
   * - vddd
     - supply
     - Sequencer supply, the same range as vdd
   * - clk
     - input
     - 250 MHz clock, free running in every mode
   * - rst_n
     - input
     - Reset, active low, asserted at once and released on the gated clock
   * - rx_req
     - input
     - Receive request, asynchronous
   * - tx_req
     - input
     - Transmit request, asynchronous, with priority over rx_req
   * - ready
     - output
     - High in RECEIVE after precharge, and in TRANSMIT once the transmit arm is on

The analog top komet_rx also brings out bias_en, pchg, rx_on and tx_on, which the
sequencer drives through the kit's sg13g2_buf_2 cells. All control inputs are CMOS
levels. The macro works from -40 to 85 C.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - bias_en
     - pchg
     - rx_on
     - tx_on
     - Supply current
   * - SLEEP
     - 0
     - 0
     - 0
     - 0
     - 3.07 uA at most, 85 C (the sign-off run under Performance)
   * - PRECHARGE
     - 1
     - 1
     - 1
     - 0
     - bias, replicas and both stages
   * - RECEIVE
     - 1
     - 0
     - 1
     - 0
     - 11.23 mW at tt (the same run)
   * - TRANSMIT
     - 0
     - 0
     - 0
     - 1
     - switch drivers only

In SLEEP every PMOS gate is at vdd, every HBT base at vss and the switch channels carry
no DC. The clock gate is closed, so no register clock pin toggles. In TRANSMIT the
antenna goes to tx through a three-high series arm, the receive arm is open and its shunt
grounds rx, and the amplifiers are off.

Sequencer timing
----------------

A receive request from SLEEP, with tx_req low, raises bias_en, pchg and rx_on at once
through combinational logic and opens the clock gate. The request then passes a
two-stage synchroniser, the state moves to PRECHARGE and is held for a count of
PRECHARGE_COUNT cycles (2, a parameter from 1 to 7), and pchg falls on the following
edge. From the request to the release takes 4 to 5 clock cycles (16 to 20 ns),
depending on where the request falls in the clock period. The bases then settle within a
few nanoseconds, and ready rises with RECEIVE.

A change between RECEIVE and TRANSMIT passes one cycle with both series arms off, and a
change from TRANSMIT to RECEIVE passes through PRECHARGE. While both requests are high
the sequencer holds TRANSMIT. tx_req from SLEEP never raises bias_en, pchg or rx_on.
A request shorter than a clock cycle holds the clock gate open until the next rising
edge, so closing the gate never makes a short clock pulse. Opening it can: a request
that arrives while the clock is low starts a low phase of the gated clock that ends at
the next rising edge, however short. Static timing does not cover this case, because it
takes the requests as arriving 0.5 to 1.0 ns after a rising clock edge. Reset puts every
output low at once.

Blocks
------

Each block is one SPICE subcircuit in circuits/, drawn by its own script in layout/ where
it is part of the core. The tables give the elements that set each block's figures, with
their reason. Sizes are drawn sizes.

.. list-table:: trx_switch
   :header-rows: 1
   :widths: 28 30 42

   * - Element
     - Size
     - Reason
   * - Receive series arm, two high
     - sg13_lv_nmos 250 um, 25 fingers, each
     - 3.1 ohm a device; two high keep the receive loss near 1.1 dB
   * - Receive shunt, two high
     - 140 um, 14 fingers, each
     - 9 ohm a device, sets isolation against the series arm's off capacitance
   * - Transmit series and shunt, three high
     - 80 um and 60 um
     - small off capacitance at the antenna in receive; not yet sized for the power
       amplifier
   * - Gate and body feeds
     - rppd 5 to 20 kohm
     - far above the gate and body reactance at 10 GHz, 2.5 ns on the gates
   * - Isolated p-wells
     - one isolbox a device
     - each body follows its own channel, so a stack divides its swing evenly

.. list-table:: lna
   :header-rows: 1
   :widths: 28 30 42

   * - Element
     - Size
     - Reason
   * - Main device
     - 8 x npn13G2 Nx=5, 4 mA
     - base resistance near 4 ohm for the noise figure (3.9 ohm from the model bench
       at tt)
   * - Load RL
     - rppd 12 x 2.85 um, 68 ohm
     - at most 0.35 V of drop at 85 C
   * - Feedback Rf, Cf
     - rppd 2 x 9 um, 1.2 kohm, cap_cmim 4 x 4 um, 25 fF
     - with gm and the emitter coil, the 50 ohm match over 8 to 12 GHz. Cf only blocks
       DC, so its Miller copy leaves room for a larger R_B
   * - Input Cin
     - cap_cmim 32 x 32 um, 1.55 pF
     - DC block of the base and part of the match with the 0.645 nH base coil. It is
       large so that the coil's reactance goes to the noise match, and the precharge of a
       wake from transmit bounds it
   * - Emitter coil (outside the core)
     - 67.5 pH, Q of 10
     - with the drawn route's 12.5 pH, the 80 pH of the match
   * - Local decap
     - cap_cmim 2.2 pF in two pieces
     - closes the load's 10 GHz current beside it
   * - Mirror, base feed
     - ratio 10, R_B 1.5 kohm
     - N R_B in the reference base lead cancels the base current's drop. R_B is as
       large as the 5 ns base time constant allows, for its noise current into the base
   * - Dummy gate drive
     - sg13_lv_nmos 4 um
     - its channel noise reaches the base through the precharge dummy's gate

.. list-table:: gain_stage
   :header-rows: 1
   :widths: 28 30 42

   * - Element
     - Size
     - Reason
   * - Main device
     - 4 x npn13G2 Nx=5, 4 mA
     - 200 uA a unit of Nx
   * - Degeneration Re
     - 10 x rppd 4 x 0.5 um in parallel, 5 ohm
     - gain a ratio of rppd (load against Re), loop gain near 0.9 with the devices' own
       emitter resistance
   * - Base feed and reference base lead
     - rppd 0.5 kohm, and 5.7 kohm (ten times plus 0.7 kohm)
     - a low feed at the tones' difference keeps the second-order swing off the base;
       the reference lead cancels the base current's drop
   * - Cascode and its reference
     - sg13_lv_nmos 400 um / 100 fingers and 40 um / 10 fingers, gate at vdd
     - 0.468 V of VCE at slow_cold (gain_stage_block, extracted, on c9e62f6); one
       4 um finger for the matched pair
   * - Load and choke
     - rppd 170 ohm, 0.7 nH choke outside the core
     - the choke resonates with d2 near 10 GHz, the load damps it
   * - Output Cout, shunt
     - cap_cmim 0.3 pF, rppd 1 kohm
     - series arm of the output match; mu above 1 down to 0.1 GHz
   * - Local decap
     - cap_cmim 2 pF over the device rows
     - closes the load, choke and cascode-gate current beside them

.. list-table:: bias_gm, fastcharge and supply_decap
   :header-rows: 1
   :widths: 28 30 42

   * - Element
     - Size
     - Reason
   * - Constant-gm core
     - npn13G2 8:1, rppd 600 ohm
     - 100 uA a branch; gm set by an rppd like the loads
   * - Mirror outputs
     - 4, 4 and 13 times iref
     - a tenth of each stage's current, and both replicas in precharge
   * - Start device
     - sg13_lv_nmos 1.5 x 0.5 um
     - pulls the gate line down until the core's own current ends it
   * - Replicas
     - 5 x Nx=1 (LNA), 4 x Nx=1 with 25 ohm (gain stage)
     - each stage's current density and emitter drop, so the bases are released where
       they settle
   * - Decoupling bank
     - 6 x cap_cmim 66 x 66 um, 39 pF, with rsil 5.9 ohm
     - damps the supply lead's ring to a peak of 7.0 to 8.5 ohm over the corners
       (supply_decap_block, extracted, on f5bef7f)

Performance
-----------

The circuit rows of the specification are judged by `signoff run signoff/komet_rx.toml`
at five corners, and the sequencer's rows once: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C),
fast_cold (ff, 1.32 V, -40 C) and fast_hot (ff, 1.32 V, 85 C), with the kit's HBT,
resistor and capacitor corners following the process. The mismatch rows run at tt with
fixed seeds, ten samples for S21 and six for the wake-up. The table gives the worst case of each row,
where it falls and its margin to the limit. "Extracted" means the switch, LNA and gain
stage are simulated from their drawn layouts, with the bias, fast-charge path and coils
as netlists. "Model" means the Python model (model/komet_rx_model.py) with its parameters
from block runs at the same corner, themselves on the extracted blocks.

The figures are from the whole sign-off run inside .ci/run on a clean clone of commit
81962ad (signoff 1.6c, 37 min 6 s on 8 cores), whose verdict on signoff/komet_rx.toml
was SIGNOFF OPEN with its six planted faults caught and one own row, the gain stage's
intercept, open as out of reach after recorded attempts. Every RF bench feeds vdd through
1 nH and 0.5 ohm. The last two rows are from signoff/komet_rx_core.toml in the same run,
on the extracted core alone. Rows marked "own row" are the project's own, beside the
specification's. signoff labels the rows "on the schematic" because the bias, fast-charge
path, decoupling bank and coils stay netlists, although the three drawn blocks are
extracted in every bench that holds them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 16 10 17

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - S11, worst from 8 to 12 GHz
     - at most -7 dB
     - -8.2537 dB
     - fast_cold
     - 1.25 dB
     - extracted
   * - S21 at 10 GHz, switch included
     - at least 10 dB
     - 12.552 dB
     - slow_hot
     - 2.55 dB
     - extracted
   * - S21 at 10 GHz over mismatch, gain untrimmed
     - at least 10 dB
     - 13.595 dB
     - tt sample 7
     - 3.60 dB
     - extracted
   * - Edwards-Sinsky mu of the receive chain, least from 0.1 to 40 GHz
     - at least 1
     - 1.0347
     - slow_cold
     - 0.0347
     - extracted
   * - Noise figure at 10 GHz, switch and coil losses included, from .noise
     - at most 6 dB
     - 4.9428 dB
     - slow_hot
     - 1.06 dB
     - extracted, .noise
   * - Noise figure at 10 GHz, stretch
     - at most 5 dB
     - 4.9428 dB
     - slow_hot
     - 0.057 dB
     - extracted, .noise
   * - Transmit state, isolation from the transmit port to the LNA input at 10 GHz
     - at least 20 dB
     - 23.455 dB
     - slow_hot
     - 3.46 dB
     - extracted
   * - Wake request to S21 within 1 dB of final, transient with a 10 GHz tone
     - at most 40 ns
     - 21.613 ns
     - fast_hot
     - 18.4 ns
     - extracted, RTL in d_cosim
   * - Wake-up time over mismatch of the precharge replicas
     - at most 40 ns
     - 21.567 ns
     - tt sample 3
     - 18.4 ns
     - extracted, RTL in d_cosim
   * - Whole macro after wake-up, transient S21 at 10 GHz, typical corner
     - at least 10 dB
     - 14.481 dB
     - tt
     - 4.48 dB
     - extracted, RTL in d_cosim
   * - Whole macro after wake-up, transient S21 at 10 GHz
     - at least 10 dB
     - 12.497 dB
     - slow_hot
     - 2.50 dB
     - extracted, RTL in d_cosim
   * - Active power, both supplies
     - at most 16 mW
     - 11.247 mW
     - tt
     - 4.75 mW
     - extracted, RTL in d_cosim
   * - Power-down supply current at 85 C, both supplies
     - at most 10 uA
     - 3.0671 uA
     - fast_cold temp=85
     - 6.93 uA
     - extracted, synthesised sequencer
   * - Constant-gm reference current after a start from zero
     - at least 5 uA
     - 77.432 uA
     - slow_cold temp=-40
     - 72.4 uA
     - schematic (bias_gm)
   * - Model S21 at 10 GHz against the transistors, magnitude of the difference
     - at most 1 dB
     - 0.2704 dB
     - slow_hot
     - 0.730 dB
     - model against extracted
   * - IIP3 at 10 GHz from the model, stretch
     - at least -10 dBm
     - -12.256 dBm
     - fast_cold
     - missed by 2.26 dB
     - model
   * - Self-checking sequencer bench, failed checks
     - at most 0
     - 0
     - one run
     - 0
     - RTL in Icarus
   * - Reset test in Icarus, outputs unknown after reset
     - at most 0
     - 0
     - one run
     - 0
     - RTL in Icarus
   * - Sequencer through the OpenROAD flow, routing violations
     - at most 0
     - 0
     - one run
     - 0
     - routed sequencer
   * - Sequencer worst setup or hold slack at the slow corner, 5% derate
     - at least 0 ns
     - 0.2102 ns
     - slow_1p08V_125C
     - 0.21 ns
     - routed sequencer
   * - Sequencer worst setup or hold slack at the fast corner, 5% derate
     - at least 0 ns
     - 0.1221 ns
     - fast_1p32V_m40C
     - 0.122 ns
     - routed sequencer
   * - Start-up device current after settling, as a share of iref (own row)
     - at most 1 %
     - 0.012256 %
     - fast_cold temp=85
     - 0.988 %
     - schematic (bias_gm)
   * - Phase margin of the constant-gm loop, broken between sense and drive (own row)
     - at least 45 deg
     - 52.91 deg
     - fast_cold temp=-40
     - 7.91 deg
     - schematic (bias_gm)
   * - S21 at 10 GHz, a decibel above the specification's limit (own row)
     - at least 11 dB
     - 12.552 dB
     - slow_hot
     - 1.55 dB
     - extracted
   * - S21 at 10 GHz from the model, built from the block runs (own row)
     - at least 10 dB
     - 12.822 dB
     - slow_hot
     - 2.82 dB
     - model
   * - The gain stage's own IIP3 at 10 GHz from the model, referred to the antenna (own row)
     - at least -8 dBm
     - -10.885 dBm
     - fast_cold
     - missed by 2.89 dB, out of reach
     - model
   * - Emitter resistance under the gain stage's junction from the model's block runs (own row)
     - at least 5 ohm
     - 5.6559 ohm
     - fast_hot
     - 0.656 ohm
     - model
   * - S21 at 10 GHz through the extracted core, switch included
     - at least 10 dB
     - 12.589 dB
     - slow_hot
     - 2.59 dB
     - extracted core
   * - Area of the drawn core
     - no limit
     - 69710 um2
     - bounding box
     - 
     - layout

The wake-up time per corner is 20.40 ns at tt, 20.49 ns at slow_cold, 20.53 ns at
slow_hot, 21.61 ns at fast_cold and 21.61 ns at fast_hot. S21 at 10 GHz is 14.53, 13.34,
12.55, 16.03 and 15.78 dB at the same corners, and the noise figure 3.76, 3.46, 4.94, 2.73
and 3.96 dB. S22 from 8 to 12 GHz is -4.0 to -4.9 dB, worse than the -9 dB of the bare
2 mA gain stage, because the wider cascode's drain loads the output (doc/design_notes.rst).
The model agrees with the transistors' S21 at 10 GHz within 0.25 dB at tt, 0.21 dB at
slow_cold, 0.27 dB at slow_hot, 0.24 dB at fast_cold and 0.23 dB at fast_hot (model bench
on 81962ad). With each drawn return's estimated resistance and inductance put into the
extracted blocks (make returns, doc/layout.rst, on fa14888 and not rerun since), S21 at
slow_hot read 11.84 dB.

The noise figure is a .noise analysis of the chain held in the receive state by static
levels. The sequencer's clock runs in RECEIVE, and ngspice has no periodic noise
analysis, so the noise that the clocked logic couples into the chain is not simulated
and the figure is an estimate in that respect. At slow_hot, the worst corner, the LNA's
main devices give about 30 % of the noise added past the source, the gain stage 29 %,
the switch 18 % and the base coil 11 % (the model bench's noise run of the extracted
chain on 81962ad).

.. include:: noise_slow_hot.rst

IIP3 comes from the model and is an estimate. The table below puts it beside a two-tone
transient of the transistor chain (10 and 10.01 GHz, blocks extracted, supply lead in
place) at two tone levels 5 dB apart, whose third-order products follow the 3:1 slope,
and beside the input 1 dB compression point of a single 10 GHz tone. The model reads
from 0.4 dB over to 1.0 dB under the transient at -40 dBm a tone, the most at slow_cold. Referred to
the antenna, the gain stage's own intercept is -8.0, -9.6, -5.6, -10.9 and -6.8 dBm at
tt, slow_cold, slow_hot, fast_cold and fast_hot, and the LNA's +3.2, +1.1, +3.4, +1.9 and
+5.0 dBm (model bench on 81962ad). The chain's intercept is 1.6 to 2.4 dB under the gain
stage's own, because the second-order products of both stages at the tones' difference
meet at the gain stage's base and are mixed back onto the tones there. The gain stage's
current falls with temperature under the constant-gm bias, to 3.0 to 3.6 mA at -40 C,
so the cold corners miss the stretch row. Input compression comes 1.0 to 7.8 dB below
the intercept, nearest at the cold corners and farthest at the hot ones, not the 9.6 dB
of a plain cubic term, because the rectified current shifts the bias with a time
constant of about 4 ns and flattens the gain curve; each compression level settles for
32 ns before it is read.

.. include:: linearity_table.rst

Curves
------

The curves are drawn by doc/plot_model.py and doc/plot_wake.py from the model bench at
each corner (make model-plots) and the wake bench at tt (make wake-plot), both run on
commit 81962ad with the blocks extracted and the supply lead in place. S21 and S11 over frequency, from the
model at each corner (lines) and from the transistor chain's S-parameter run that the
model bench makes at the same corner (dots), with the three blocks extracted:

.. image:: model_s21.png

.. image:: model_s11.png

Noise figure over frequency from the model, with the transistor chain's .noise figure
at 10 GHz:

.. image:: model_nf.png

The wake-up transient on transistors at tt, from the wake bench with the sequencer
acting as logic (S21 at 10 GHz from the tone's envelope, and the two bases):

.. image:: wake_tt.png

The model's wake-up settling at each corner, from the release of precharge:

.. image:: model_wake.png

Layout
------

The drawn core (317.2 x 215.7 um) holds the switch on the west, the LNA along the south
edge and the gain stage above it, with its supplies as stacked vss and vdd pairs. The
decoupling bank (225.4 x 137.2 um) is a cell of its own beside it. The DRC of both is
clean in the run above. The routed sequencer, from the kit's stock OpenROAD flow in the
same run, is 104.5 um square.

.. image:: komet_rx_core.png

.. image:: seq_routed.png

Model
-----

The model is the receive chain written as its equivalent circuits. The switch is its
on-resistance between two off-capacitances, with the pad and ESD pair as a shunt. The
LNA is a hybrid-pi device with base resistance rb, C_pi, g_pi and gm, with Cmu and the
feedback branch Rf with Cf from collector to base, the base feed R_B, the load and the
emitter coil. The gain stage is a transconductance with the cascode's pole into the
choke and the output capacitor. The chain's S-parameters and noise figure come from the
cascade of these two-ports in scikit-rf, noise correlation matrices included.

The element values are read from the blocks at the corner, never typed in. The model
bench runs each block alone through ngspice at its own operating point: the bias into
the block references (its currents, the replica voltages and its settling after en),
each block's port admittances at 10 MHz, 5 GHz and 10 GHz, and the coils' impedance.
Rf, Cf and Cmu come from the base-collector admittance at two frequencies, gm and rb
from the base-emitter admittance and the transadmittance at 10 GHz, and g_pi from the
10 MHz run. The same bench simulates the transistor chain's S-parameters and noise at
that corner and prints the difference (row model_agreement).

The third-order intercept is solved on the whole chain as one nodal circuit, from the
antenna's 50 ohm to the 50 ohm load, with each stage's junction drawn out: the LNA's
device with its own emitter resistance (from its gm against Ic/nVT), and the gain
stage's junction over its degeneration, whose resistance comes from the emitter's swing
in the 10 MHz block run, with the cascode passing a share of the collector current to
the choke. The collector current i = Ik (sqrt(1 + 4u/Ik) - 1)/2, u = Is exp(v/nVT),
carries the kit's ideality n and high-injection knee Ik, and is expanded to third order
(g1, g2, g3). The circuit is solved at the tones, at their 10 MHz difference and at their
sum. A tone v at each junction makes second-order currents g2 |v|^2 and g2 v^2/2, whose
swings v_d and v_s at every junction feed the product (3/4) g3 v^2 v* + g2 (v v_d* +
v* v_s), and all junctions' products are solved to the output together, so they add
with their phases and with the products that cross between the stages. At the tones'
difference each node's shunt is the block's own admittance at 10 MHz. For an ideal
degenerated junction this gives the intercept amplitude A^2 = 8VT^2(1+T)^4/|1-2T|
(tests/test_model.py). The model prints the chain's intercept and those of the LNA and
the gain stage alone, each referred to the antenna, and the worse of the two products.

The wake-up model adds the release time of the sequencer (the worst phase of the
request, five clock periods) to the settling of S21 while each base decays from its
precharge offset with the time constant of its feed against Cin, C_pi and the
Miller-multiplied Cf and Cmu.
