Design review
=============

The plan of the macro was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. The first landing on transistors was then run at
the five corners and reviewed again, together with the plan for corners, layout and
model. Every fault that could be shown is listed below with its failing case, its
severity, the fix taken (or the reason for none) and the run or test that covers it.
Figures are from the schematic unless they are said to be extracted. Figures said to
come from the whole run are from the sign-off run named under Results in the README
(.ci/run on a clean clone of 7110ba3, signoff 1.6c). Block figures come from
`signoff sim` runs of the bench named in the row, at the corner named, on the circuits
of their time.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Receive state, every corner. Without a blocking capacitor, b1 sees about 60 ohm
       to ground through Lb, the on arm and the port, against 2 kohm of R_B, so the LNA
       base sits near 25 mV and the chain is off.
     - high
     - Cin (cap_cmim, about 1 pF) inside lna, in the series match with Lb. Every
       channel node of the switch rests at 0 V through rppd to vss, so an on arm has
       the full supply as VGS.
     - The sp bench prints v_ant_mv, v_rx_mv and v_b1_mv. At tt all three are below
       1 uV and the LNA runs at 4.15 mA.
   * - F2
     - sleep_current at fast_hot. A flop and a latch clock gate toggling at 250 MHz in
       power-down draw 8 to 11 uA from vddd, which with the analog blocks passes 10 uA.
     - high
     - No flop or latch clock pin toggles in SLEEP. rx_req and tx_req open a static
       clock gate (one kit NAND cell) asynchronously, and the synchroniser and the
       precharge count run on the gated clock. sg13g2_lgcp_1 is not used.
     - The sleep bench runs the synthesised sequencer on the kit's cell netlists at
       85 C, with the clock running, and counts no edge of the gated clock in SLEEP.
       Both supplies draw 1.02 to 3.07 uA, and vddd alone 0.98 to 2.03 uA (fast).
       The wake bench applies rx_req 0.1 ns after a rising clock edge.
   * - F3
     - wake at slow_cold. Bases of 3.5 to 5.5 pF need 4 to 6 pC in the precharge
       window, and a single pair of replica instances has 3.7 mV of sigma in VBE.
     - high
     - At most 1.5 pF on each base (Cin near 1 pF, Cf near 0.3 pF). Replicas at the
       main devices' current density, fed from ib_fast while pchg is high and built
       from repeated instances.
     - The wake bench prints dv_base1_mv and dv_base2_mv, the base voltages minus
       final 1 ns after pchg falls: -2.25 and +5.26 mV at tt, at most 4.03 and
       7.99 mV in size at every corner, and up to 9.67 mV on the gain stage's base in
       the six tt samples. The gain stage's base is released further off than the
       3 mV of the budget since its degeneration, but it settles inside the wake-up
       (21.2 ns at worst).
   * - F4
     - wake at slow_cold. A bias gate line of 1.5 to 2 pF in weak inversion slews in
       about 45 ns, and the reference diodes start from zero.
     - high
     - Mirror outputs in moderate inversion, 100 uA in each core branch, a capacitive
       kick on the gate line when en rises, and every entry to RECEIVE through
       PRECHARGE.
     - The wake bench prints t_ib_lna_ns, the time after the request from which the
       LNA current stays within 2 % of final. In the whole run named in the README,
       blocks extracted, it reads 21.8 to 23.3 ns at the five corners against a
       precharge release at 20.07 to 20.18 ns, once the loop was compensated (R6, R8)
       and the start-up mended (R5).
   * - F5
     - nf at slow_hot. An LNA device of Nx = 7 carries about 24 ohm of series noise,
       and the chain reaches 6.2 dB.
     - high
     - The LNA device is eight instances of Nx = 5.
     - The lna_block bench gave 2.24 dB for the LNA alone at tt on the first landing,
       and the noise bench gives 4.21 dB for the chain at tt in the whole run.
   * - F6
     - The worst-corner budget did not add up, and the passive losses were taken at
       290 K.
     - medium
     - The budget carries a slow_hot column with passives at 358 K and a pad and ESD
       line.
     - The noise bench prints each block's share of the excess output noise.
   * - F7
     - nf at the cold and hot corners. A port resistor with temp= is handled
       differently by different ngspice versions, so 6.2 dB can read 5.5 dB.
     - medium
     - F = 1 + (N_total - N_source)/(N_source 290/T) from the per-source noise, with
       the output load noiseless.
     - tests/test_noise_figure.py: a matched 3.01 dB attenuator reads 3.49 dB at
       85 C and 2.56 dB at -40 C through ngspice.
   * - F8
     - Base current through R_B moves b1 by 2.7 to 25 mV over beta, and the LNA
       current by -13 to +10 %.
     - medium
     - A resistor of N R_B in the base lead of each mirror reference, with N the
       mirror ratio, in lna, gain_stage and fastcharge.
     - The sp bench prints i_lna_error_pct against the PTAT target: 3.6 % at tt,
       but -6.5 % at slow_hot and +14.5 % at fast_cold, so the 3 % aim is not met over
       corners yet.
   * - F9
     - wake at slow_cold. A 50 ohm precharge switch puts about 60 fC on the base as it
       opens, a step of 11 to 17 mV.
     - medium
     - A PMOS switch of about 200 ohm with a half-size dummy, driven by a local
       inverter pair.
     - dv_base1_mv and dv_base2_mv of the wake bench.
   * - F10
     - A wake sample that never wakes reads near 0 ns, a run that ends in a slow tail
       reads early, and a start-up that never lets go still passes iref.
     - medium
     - The wake measurement refuses a transient whose last 5 ns move by more than
       0.1 dB or whose final S21 is less than 20 dB above its level before the
       request. It also refuses a final S21 below 0 dB, because the receive arm
       turning on with the LNA dead lifts S21 by about 25 dB (seen at slow_cold).
       The startup bench prints the start-up device's current as a share of iref.
     - tests/test_wake.py (a flat envelope, one still settling and one with no gain
       all fail, a known 20 ns settle reads 20 ns). The row startup_release holds the start-up current
       below 1 % of iref.

Sequencer cases
---------------

Three further cases were found by reading the plan against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Both requests high. If RECEIVE left on tx_req and TRANSMIT on rx_req, the
       sequencer would toggle between the arms every few cycles for as long as both
       are held.
     - high
     - Transmit has priority. TRANSMIT leaves only when tx_req is low, to PRECHARGE
       if rx_req is high and otherwise to SLEEP.
     - An Icarus run of rtl/komet_rx_seq.sv, from a scratch testbench that is not
       kept in the project, with both orders of overlap and both requests held for
       200 ns, saw no arm change while held. The self-checking
       sequencer bench that will keep this case is not built yet.
   * - S2
     - tx_req alone from SLEEP. If both requests raised bias_en, pchg and rx_on
       asynchronously, the receive arm would turn on and the LNA would bias before
       TRANSMIT.
     - high
     - Only rx_req with tx_req low starts the receive outputs asynchronously. From
       SLEEP, tx_req only opens the clock gate.
     - The same Icarus run, sampling every 0.1 ns for 100 ns after tx_req rises
       from SLEEP, saw rx_on, bias_en and pchg stay low.
   * - S3
     - Wake settling. Cf is multiplied by the LNA's gain, so with R_B of 2 kohm the
       base time constant is 7 to 10 ns, not 3 ns.
     - medium
     - The base time constant is budgeted with Cf (1 + gm RL). R_B is about 600 ohm,
       with N R_B scaled to match.
     - The lna_block bench, releasing a 7 mV precharge offset: 3.0 ns at tt and
       3.9 ns at slow_cold.

First landing
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - S11 at 8 GHz. The match was centred near 15 GHz, so the band edge read
       -8.3 dB at tt with little left for the drawn core.
     - medium
     - The base coil was raised from 0.4 nH to 0.7 nH, which centres the match near
       11 GHz and leaves the pad and wiring of the drawn core room to pull it lower.
       Cin, Cf and Rf were left as they were, because a sweep of the coil alone reached
       the aim and improved the noise figure (3.87 to 3.75 dB at tt, 4.93 to 4.74 dB at
       slow_hot). 0.8 nH centred it on 10 GHz but left -8 dB at 15 GHz.
     - The sp bench at every corner: -12.7 to -13.0 dB over 8 to 12 GHz on the
       schematic on the first landing, and -8.16 dB worst (fast_hot) with the three
       blocks extracted, the supply lead and the 0.645 nH base coil in the whole run.
   * - R2
     - iso at every corner. The transmit state had no operating point, with NaN in
       npn13G2's thermal limiting.
     - high
     - In power-down the bias mirror outputs floated on leakage (ib_lna near 0.45 V,
       ib_fast near vdd). NMOS pull-downs now hold ib_lna, ib_gain and ib_fast at vss
       when en is low, so every HBT base is held by the circuit. At fast_cold the first
       plain Newton step still failed, so every bench starts its operating point with
       gmin stepping (noopiter). Self-heating stays on in every device.
     - iso, sleep and wake at every corner, with the same options as every bench.
   * - R3
     - bias_startup judged only the supply ramp, so a bias that starts from the ramp
       but not from an enable step passed.
     - medium
     - iref_ua is the lower of the ramp current and the current 20 ns after en rises.
       The bench also prints t_step_ns, the time from en to 90 % of iref.
     - The startup bench at -40 C and 85 C at every corner. The emitter-ratio fault
       is now caught by startup_release, not by bias_startup (see the design notes).
   * - R4
     - Wake at slow_cold with Cf multiplied by the LNA's gain (S3).
     - medium
     - See S3.
     - The wake bench at slow_cold, blocks extracted, in the whole run:
       the LNA and gain-stage bases are -0.99 mV and +2.66 mV from final 1 ns after
       release, and S21 enters its 1 dB band 20.66 ns after the request.
   * - R5
     - wake at slow_cold. After en rose the kick left the gate line short of its
       operating level and the start-up path never conducted, so the bias crawled and
       the macro did not wake.
     - high
     - The start-up pulls the gate line down until a fifth-size copy of the core
       current outruns a weak NMOS sink, so the core's own current ends the kick, and a
       follower lifts the sense node toward its operating level at the same time.
     - startup at every corner: the start-up current after settling is at most
       0.012 % of iref in the whole run (startup_release). wake at slow_cold: 20.66 ns.
       The start device is now 1.5 um wide, for the heavier gate line of the 4 mA gain
       stage's mirror (doc/design_notes.rst).
   * - R6
     - Wake tail. After precharge release the LNA current crept up by 7 % at tt and
       16 % at fast_cold, and the final S21 in time was 0.65 dB above the .sp gain at
       fast_cold.
     - medium
     - The creep was the bias loop recovering slowly from the gate line's step at
       release. With the loop compensated (R8) the LNA current is within 2 % 2.5 ns
       after release. The 0.65 dB was gain expansion at -30 dBm: the same run at
       -40 dBm read 15.71 dB against 15.67 dB from .sp, so the wake tone is now
       -40 dBm.
     - wake at every corner. In the whole run, with the blocks extracted, the final
       S21 in time is within 0.06 dB of the sp bench's at each of the five corners, and
       t_ib_lna_ns is 21.8 to 23.3 ns against a release at 20.07 to 20.18 ns.
   * - R7
     - sleep_current at ss and 85 C, and the wake operating point in mismatch. The
       bias core has a second stable state with en low: xndrive overpowers the gate
       line pull-up, so the core holds itself on and the LNA and gain stage draw
       15 mA in power-down.
     - high
     - An NMOS foot under xndrive, gated by en, breaks the loop in power-down, so
       the off state is the only one.
     - sleep at every corner, and wake in the six tt mismatch samples, which all
       find their operating point.
   * - R8
     - The constant-gm loop had 2.1 degrees of phase margin at tt and -40 C and 5.5
       degrees at 85 C (loop bench, Tian probe between sense and drive), with a 20 kohm zero resistor that left the
       sense node's gain high up to the gate line's pole.
     - high
     - The zero network is now 2 kohm and 0.5 pF. The loop is closed outside the cell
       (ports sense and drive) so that a bench can break it.
     - The loop bench at every corner, at -40 C and 85 C (own row bias_loop_margin,
       at least 45 degrees): 59 to 70 degrees, then 52.0 to 62.5 degrees once the
       gate-line kick was cut to 0.22 pF for the crossings (doc/crossings.rst), and
       52.9 to 63.1 degrees in the whole run with the 4 mA gain stage's mirror.
   * - R9
     - Crossing ff, 1.32 V, -40 C with slow passives: the start-up never let go
       (94 % of iref through the start device), because the detector's sink beat a
       tenth-size copy of the core current.
     - high
     - The copy is now a fifth of the core current and the sink is half as strong.
     - The crossings configuration (bias_release) and startup at every corner.

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - pex of the switch and gain stage. Magic can't extract isolbox.
     - high
     - layout/extract.py builds their netlists from the kit's KLayout LVS devices
       and Magic's wiring capacitance on the same GDS, and is named as their
       `extracted`. The kit's deck leaves an isolbox's n-well terminal unconnected,
       so the script joins it to the n-well tap drawn on the ring.
     - tests/test_extract.py and pex of each cell.
   * - G2
     - The model's block runs need each block as a listed cell.
     - high
     - trx_switch, lna and gain_stage are drawn as their own cells and listed in the
       models configuration with their layouts. komet_rx_core places them and is
       signed off alone in its analog configuration.
     - model_agreement at every corner with the three blocks extracted: the model
       bench lists them as its cells and runs each through $SIGNOFF_NETLIST.
   * - G3
     - Probes into a block nested in komet_rx find no vector once it is extracted.
     - high
     - The LNA and gain-stage bases are ports of their blocks and of the core
       (lna_base, gain_base), probed at the komet_rx level.
     - wake at every corner with the three blocks extracted.
   * - G4
     - CI in a clean clone lacks scikit-rf, gdstk and pytest.
     - medium
     - .ci/run installs pinned versions into the interpreter that runs the benches and
       the layout script.
     - .ci/run on a clean clone with an empty HOME.
   * - G5
     - A circuit fault must move a figure of the model.
     - medium
     - The slip is Rf of the LNA drawn and netlisted at a tenth of its length. The
       model reads Rf from the LNA's own port admittances, so its gain falls with
       the circuit's. An own row, model_gain, holds the model's S21 at 10 GHz to at
       least 10 dB. The top-netlist slip (the emitter coil given the base coil's value)
       stands beside it and is caught by model_agreement.
     - The [[fault]] entries lna_feedback_resistor (fails model_gain) and
       top_emitter_coil (fails model_agreement). In the whole run the first reads
       8.81 dB of model S21 at slow_hot and the second an error of 9.96 dB at
       fast_cold, with the blocks extracted.
   * - T1
     - LVS of trx_switch, gain_stage and komet_rx_core. signoff 1.6c refuses a
       schematic that holds isolbox ("neither a defined subcircuit nor a device of
       the kit"), and the kit's KLayout deck never connects an isolbox's n-well
       terminal.
     - high
     - None in the design. The rows stay pending with reasons starting "tool:".
       layout/extract.py's netlist, which signoff's pex compares with the schematic,
       stands in as the smallest own check.
     - pex of each cell.

Signed-off macro
----------------

The macro signed off at e790031 was read as at a design review, with runs on scratch
copies of its extracted netlists, and its revision was reviewed again (Q rows). The
transmit mode and the model's intercept are the next pieces of work, and their rows say
"not built yet". Figures after the fix are from the whole run named in the README unless
a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - S21 at every corner, in silicon. The gain stage's six emitters reached the vss
       strap through about 15 ohm in the cell and 23 ohm in the core, against 1/gm of
       about 13 ohm; 3 ohm there cost 1.3 dB of S21 at tt, and the extraction is
       capacitance only.
     - high
     - The gain stage is degenerated by 5 ohm of rppd and runs at 4 mA. Its emitters
       reach a TopMetal2 landing at the output's edge through filled via stacks, and the
       core carries it to a vss pad beside out: 0.29 ohm and 9.1 pH in all, against a
       tenth of 1/gm (6.5 ohm) and Re. Every RF path's resistance and inductance is
       estimated from the drawing by layout/returns.py.
     - doc/layout.rst (the estimator's table), and the returns bench (make returns on
       fa14888): S21 moves by 0.31 dB at tt for this path alone (scratch copies of its
       decks on a853e8d). The target of 0.3 dB for all paths together is missed and
       listed (returns_record).
   * - P2
     - isolation at slow_hot, in silicon. rx_shunt2's source reached vss through single
       cuts and 86 um of 0.6 um Metal2, about 24 ohm against the shunt's 2 x 9 ohm.
     - high
     - A plate from Metal2 to TopMetal1, 26.5 um wide, from the shunt's vss spine to the
       switch's vss pin, in two strips of 26.5 um, and the core's tie across them:
       0.35 ohm and 19 pH.
     - returns bench on fa14888: isolation 26.26 dB at tt, 25.05 dB with every path's
       R and L (-0.68 dB from this path alone, scratch copies on a853e8d).
   * - P3
     - S11 and mu with a real supply. With 0.3 nH of lead S11 read -5.49 dB at tt, and
       with 1 nH mu fell to 0.32 at 5.6 GHz, since the macro had no decoupling.
     - high
     - A 39 pF bank of cap_cmim damped by 5.9 ohm of rsil, drawn as its own cell
       (supply_decap), and undamped caps beside the loads: 2.2 pF in the LNA and 2 pF in
       the gain stage. Every RF bench feeds vdd through 1 nH and 0.5 ohm.
     - supply_decap_block (signoff sim at each corner on f5bef7f): peak supply
       impedance 7.0 to 8.5 ohm at 0.9 to 1.6 GHz. Every row of signoff/komet_rx.toml
       with the lead in place, in the whole run: S11 -8.16 dB and mu 1.035 at worst.
   * - P4
     - The transmit state under power: the antenna's diode to vss clips the swing, and
       the loss grows from 3.27 dB at +10 dBm to 6.60 dB at +20 dBm.
     - high
     - Not built yet: the transmit arm sized for the power amplifier and an ESD scheme
       that passes its swing.
     - signoff/pending (transmit_arm).
   * - P5
     - Wake from TRANSMIT, 34.9 ns at slow_cold with the bases 8.9 and 19.7 mV off at
       release, with no row.
     - medium
     - Not built yet: a wake_from_transmit row at every corner comes with the transmit
       mode.
     - make wake-from-transmit (slow_cold, outside CI); signoff/pending (transmit_arm).
   * - P6
     - The gain stage's cascode (5 um fingers) and its reference MOS (4 um fingers) had
       no unit device in common.
     - medium
     - Both now use 4 um fingers, 400 um in 100 fingers and 40 um in 10, side by side
       in one orientation, a ratio of ten at equal density.
     - doc/layout.rst (sizes and picture); pex of the core matches them.
   * - P7
     - The model adds the stages' third-order products in phase: -17.6 dBm at tt
       against -14.8 dBm from the two-tone transient.
     - medium
     - The model solves the whole chain as one circuit at the tones, their difference and
       their sum, so every junction's products reach the output with their phases, those
       that cross between the stages included. The two-tone transient at every corner
       (make linearity) stands beside it in the datasheet.
     - The model reads within 1.0 dB of the transient at every corner, 0.4 dB over to
       1.0 dB under on 81962ad (datasheet,
       linearity table); tests/test_model.py adds two stages' products that add or
       cancel by their loop gain.
   * - P8
     - S21 from 10.91 dB (slow_hot) to 14.59 dB (fast_cold): 0.91 dB of margin at
       slow_hot, and the bare gain stage set IIP3.
     - high
     - The gain stage's gain is a ratio of rppd (load against 5 ohm of degeneration),
       at 4 mA. The choke was retuned to 0.7 nH for the wider cascode's drain. An own
       row, s21_margin, holds S21 at 10 GHz to at least 11 dB at every corner.
     - s21_margin at every corner: 12.28 dB at slow_hot in the whole run, and 11.84 dB
       there with the returns' estimates (make returns). The window of 12 to 14 dB is
       missed after three recorded attempts (doc/attempts/chain_s21_window_N.txt) and
       listed (s21_window).
   * - P9
     - The planted layout fault was not caught: with the shunt strap dropped, pex
       refuses the extraction as an error.
     - medium
     - A drawing slip that a row catches: every switch device's stripes doubled on
       Metal3 to Metal5, which costs isolation. The dropped strap stays listed with its
       'tool:' reason.
     - The [[fault]] layout_stacked_stripes (fails spec:isolation): 18.46 dB at
       slow_hot in the whole run, and under 20 dB at slow_cold too.
   * - Q1
     - At 10 GHz a return's inductance outweighs its resistance: 104 um of 2 um Metal4
       is j6.4 ohm against 6.5 to 13 ohm of degeneration, and a decap in one corner
       reaches the loads through 0.11 nH.
     - high
     - Supplies and returns run as stacked pairs (vss on Metal5 under vdd on TopMetal1,
       1.34 um apart), decaps sit over the loads, and the emitter routes' inductance is
       counted in the coils (l_emitter 67.5 pH, l_base 0.645 nH) and in the
       degeneration.
     - layout/returns.py with its tests, and the returns bench at tt and slow_hot. The
       figures with every path's R and L are outside 0.3 dB and listed
       (returns_record).
   * - Q2
     - At +15 dBm and fast_hot the off receive series arm conducts near +12.7 dBm.
     - high
     - Not built yet: a third device in each off stack, or the off channels lifted in
       TRANSMIT.
     - signoff/pending (transmit_arm).
   * - Q3
     - The gain stage's headroom at slow_cold with Ic Re and the cascode's VGS: 0.39 to
       0.41 V expected against 0.45 V.
     - medium
     - The cascode is 400 um (320 um left 0.447 V at ss_cold_low), Re is 5 ohm (17 mV at
       slow_cold), and the reference and fast-charge replica carry Re scaled by their
       ratios.
     - gain_stage_block prints vce_main: 0.468 V at slow_cold (extracted) and at
       ss_cold_low (crossings configuration, schematic), signoff sim on c9e62f6.
   * - Q4
     - The noise figure at slow_hot with a wider transmit arm and a shunt ESD coil:
       5.4 to 6.0 dB.
     - medium
     - Not built yet: it is budgeted with the transmit arm.
     - signoff/pending (transmit_arm, nf_stretch).
   * - Q5
     - The reduced intercept form 8VT^2(1+T)^3 is 3 dB pessimistic at T = 1 and 1.5 to
       1.8 dB optimistic at T = 4 to 5.
     - medium
     - Each junction's second-order products at the tones' difference and sum are fed back
       through the circuit around it, with T complex, and the shunts at the difference take
       their 10 MHz block figures. Near T = 1/2 the model's cancellation is deeper than the
       transistors' (doc/attempts/iip3_stretch_2.txt), and the design stays at T of 0.84
       to 0.98.
     - tests/test_model.py: an ideal degenerated junction at T = 1 and T = 3 against
       A^2 = 8VT^2(1+T)^4/|1-2T|. Own rows model_iip3_gain (unmet at the cold corners,
       signoff/pending) and model_gain_emitter, which catches the planted degeneration
       in rsil.
   * - Q6
     - The datasheet said the clock gate never makes a short clock pulse, but a request
       while the clock is low starts a low pulse that the next rising edge ends.
     - low
     - Datasheet corrected.
     - None; seq_bench checks high pulses only.
