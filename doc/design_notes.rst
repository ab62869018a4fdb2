Design notes
============

Each failure met while designing the macro is kept here with its cause and its fix.
Figures are from the schematic unless they are said to be extracted. Each comes from a
`signoff sim` run of the bench named beside it, at the corner named, unless it is said
to come from a scratch deck that is not kept in the project.

Bias loop ringing after enable
------------------------------

The first cut of bias_gm rang after en rose, because the sense node of the
constant-gm loop has high gain and nothing set its phase. A zero of 20 kohm and 0.5 pF
(near 16 MHz) was placed on the sense node. The bias_gm_block bench at tt then showed 1.5 %
peak-to-peak on ib_lna from 100 to 120 ns after the enable step, and 0.06 % once the
foot described below was added.

No operating point in the transmit state
----------------------------------------

The iso bench stopped at every corner with "The temperature limiting function
received NaN", then "timestep too small". With bias_en low, the bias mirror outputs
were held by nothing but leakage. At tt ib_lna and ib_gain floated near 0.45 V, with
the reference and main bases behind them, and ib_fast rose to 1.18 V. The solver met
npn13G2 at currents of a few picoamperes and found NaN in its self-heating limiter.

The node voltages are from a scratch copy of the iso deck at tt that printed the
operating point. Three NMOS pull-downs now hold ib_lna, ib_gain and ib_fast at vss while en is low, so
every HBT base of the macro is at vss in power-down. That was enough at tt, slow_cold,
slow_hot and fast_hot. At fast_cold the first plain Newton step from zero still gave
NaN, so every bench starts its operating point with gmin stepping (the noopiter
option in the sign-off configuration). A global rshunt of 1e15 ohm also converged
the transmit state, but it stopped the startup transient at -40 C at the enable edge,
so it was not kept. Isolation then read 28.9 dB (slow_hot) to 31.8 dB (fast_cold).

Bias restart at -40 C
---------------------

Judged 20 ns after an enable step instead of 1.5 us after it, the first start-up did
not restart the bias in time when cold. The startup bench gave 1.29 uA at tt and -40 C
(82.5 uA only after 200 ns) and 0.30 uA at slow_cold. The kick capacitor did not take
the gate line to its operating level, and the start NMOS, held by vbase, never
conducted. The start-up now pulls the gate line down through a 1/0.5 um NMOS until a
copy of the core current outruns a weak sink, and a follower lifts the sense node at
the same time. The startup bench then reads 75 uA at slow_cold and -40 C 20 ns after
en, with 90 % reached 3.4 ns after the step.

The planted emitter-ratio fault (seven of the eight core devices moved to the sense
branch) no longer fails bias_startup with this start-up. The core then has no operating
point away from zero, so the start device keeps pulling the gate line, and the startup
bench reads 18 to 81 uA of iref with 91 to 122 % of it flowing through the start device.
The fault is now listed against startup_release (at most 1 %), which it fails at every
corner, checked on a patched copy at tt, slow_cold and fast_hot.

Bias loop with no phase margin
------------------------------

With its loop broken by a Tian probe between the sense node and the driver's gate,
the bias read 2.1 degrees of phase margin at tt and -40 C, crossing unity near
790 MHz. The 20 kohm zero resistor left the sense node's gain high up to the gate
line's pole. With 2 kohm and 0.5 pF the loop bench read 59 to 70 degrees over the
corners, and 52.0 to 62.5 degrees after the gate-line kick was cut from 0.6 to 0.22 pF
(schematic, in the .ci/run of f8ad09f). A 1 pF capacitor gave more margin but slowed the start-up, because the
detector released the start device before the sense node had charged.

Start-up held on at a crossing
------------------------------

At ff, 1.32 V and -40 C with slow passives, the crossings run found 94 % of iref
still flowing through the start device after settling. The detector's sink (an NMOS
of 0.15/4 um) drew more than a tenth-size copy of the core current, so the kick never
ended. The copy is now a fifth of the core current and the sink is 0.15/5 um, and
bias_release reads below 0.01 % at every crossing.

Final gain in time above the .sp gain
-------------------------------------

At fast_cold the wake bench's final S21 was 16.32 dB against 15.67 dB from the sp
bench. The same deck run by hand with the tone 10 dB lower read 15.71 dB, and its
supply power fell from 8.79 to 8.22 mW, so the difference was the LNA's rectified
current at -30 dBm. The wake tone is now -40 dBm, and the final gain in time agrees
with .sp within 0.05 dB at tt, slow_cold and fast_cold.

Isolation lost in the drawn switch
----------------------------------

A whole `signoff run` of signoff/komet_rx.toml in the working tree, with the switch,
LNA and gain stage extracted, read 18.9 dB of isolation at slow_hot, against 28.9 dB on
the schematic in the previous landing's run. The extraction put 109 fF between each
receive series device's source and drain, because the layout doubled the PCell's source
and drain stripes on Metal3, and the stripes of the two nets run side by side at
0.52 um pitch. In the transmit state that capacitance bypasses the off series devices.
The stripes now stay on the PCell's own Metal2 (75 fF), and the iso bench then read
20.6 dB at slow_hot, extracted. The receive shunt was widened from 70 um to 140 um
(about 9 ohm on each device). With the switch as a schematic and the other two blocks
extracted, that moved isolation at slow_hot from 26.6 to 30.2 dB and S21 from 11.52 to
11.51 dB (sp and iso benches). The whole run of .ci/run on a3b7286 reads 24.0 dB at
slow_hot, extracted.

Isolbox in the drawing and its extraction
-----------------------------------------

Several faults turned up while the switch and gain stage were drawn, each on a scratch
configuration of kind analog that checked one cell.

* The kit's rfnmos PCell stopped inside the kit code on a missing pya.Logger, because
  layout/pcell.py gave it klayout.db in place of pya, and left a device with active and
  poly only. pcell.py now puts klayout.tl's Logger into the stand-in.
* The isolbox sizes in the schematics (13 x 15.5 um for a 25-finger series device, 18 x
  9 um for the cascode) were smaller than the device and its guard ring need. The
  schematics now carry the drawn outer sizes, ring included.
* The kit's LVS deck reads no well tap under the isolbox marker, so the ring's own
  contacts left its n-well terminal floating, and the extraction script stopped on it.
  Each ring is now tied by an ntap1 just outside the marker, whose own buried layer is
  bridged to the box's to meet NBL.b, and the script joins the isolbox's n-well terminal
  to that n-well.
* The extraction script first took each isolbox's size from the ring nearest the place
  that the deck reports, which is a corner of the device's substrate terminal, so most
  boxes of the switch got one size. It now takes the ring that lies over the device's
  own buried layer.
* On the core, the blocks' own port labels gave nets two names (b2 and gain_base), and
  the script stopped. It now runs the deck on a flat copy that keeps only the top cell's
  labels.
* signoff refuses the estimated wire loads (cparasitic) in a schematic that is compared
  with a layout. The drawn blocks lost theirs, and the loads of the nets between the
  blocks moved from the core's schematic to komet_rx.

Bias held on in power-down
--------------------------

At slow_cold with the temperature set to 85 C, the sleep bench drew 15.3 mA from vdd.
The operating point had found the bias core running with en low (gate line at
0.46 V), and the LNA and gain stage drew their full currents. The same state turned
up at tt in mismatch, where the wake bench's operating point then failed in all six
samples. The loop has a second stable state because xndrive, a 10 um NMOS driven by
the sense node, overpowers the 4 um PMOS that pulls the gate line to vdd, and the 1 um
clamps on vbase and sense lose to the 40 um core PMOS. An NMOS foot under xndrive,
gated by en, now opens the loop in power-down. The sleep bench then reads 1.01 uA at
slow_cold (85 C), and all six wake samples run. The foot also took the ripple of ib_lna
in bias_gm_block from 1.5 % to 0.06 % at tt.

A wake that reads fast with the LNA dead
----------------------------------------

At slow_cold the receive arm turns on while the bias stays off, so S21 rises from
-76 dB to -51 dB. That is more than the 20 dB rise that the wake measurement asked
for, and without the LNA current column it read a wake time of about 20.6 ns. The
measurement now also refuses a final S21 below 0 dB. It also refuses an LNA current
that is still more than 2 % from its final value at the end of the run, where it
used to stop with an index error.

Transmit to receive at slow_cold
--------------------------------

`make wake-from-transmit` runs the wake_from_transmit bench at slow_cold. With the
start-up of the bias redesigned it wakes in 34.4 ns on the schematic (final S21
13.12 dB), and in 34.9 ns with the switch, LNA and gain stage extracted (final S21
11.80 dB).
From TRANSMIT the receive outputs are not started asynchronously, so bias_en and pchg
rise only when the state machine enters PRECHARGE, and the precharge lasts two clock
cycles (8 ns) instead of about 20 ns. The bases are then 8.9 mV (LNA) and 19.7 mV
(gain stage) from final 1 ns after release in the extracted run, against the 3 mV aim,
and S21 settles on
the bases' time constants. The wake budget of 40 ns is still met.

Clock gate in power-down
------------------------

No flop clock pin toggles in SLEEP, but the clock input of the gate cell
(sg13g2_nand2b_1) drives an inverter inside the cell that switches every cycle. At
fast_hot (85 C) vddd draws 1.98 uA in the sleep bench with the clock running, and
0.51 uA in a scratch copy of that deck with the clock source held low, so the gate cell takes most of the sequencer's 2 uA budget. The row is met
with 2.76 uA in all. A gate cell whose clock input does not switch an inner node when
disabled would leave more margin.

Solver message at the operating point
-------------------------------------

"The temperature limiting function received NaN" is still printed once during the
first solution of the sp, noise, iso, wake and sleep benches, in every run of the
sign-off (not in startup, which starts from a zero supply), although every solution
then converges. It comes from npn13G2's self-heating node during gmin stepping, and no
device has its self-heating turned off.

Model parameters from the block runs
------------------------------------

The first model bench read g_pi of the LNA device from the base-emitter admittance at
10 GHz, where it is about 1 % of the susceptance of C_pi. Small departures of the device
from the hybrid-pi form (C_mu split across the base resistance, excess phase) moved the
real part by more than g_pi itself, and beta came out near 64 000 at slow_cold. The
gain and match were right, but the base shot noise and the base time constant were not.
g_pi is now read from the same admittance in a run at 10 MHz, where it dominates, and
beta is 330 (slow_hot) to 3100 (fast_cold) over the corners, read from the model bench's
block runs on the extracted blocks in the .ci/run of f8ad09f.

A command bench gets no ngspice start-up file, so the first block runs stopped on the
kit's PSP models ("Unknown model type psp103va"). The model bench now writes its own
.spiceinit into the run folder, loading the kit's OSDI modules and setting one thread.

Intercept short of the stretch row
----------------------------------

The model puts IIP3 at -17.6 dBm at tt and -20.8 dBm at fast_cold in the .ci/run of
f8ad09f (block runs on the extracted blocks), against the stretch row's -10 dBm, and the gain stage's products set it (-17.5 dBm of its own, referred to the
antenna, at tt, against -2.9 dBm for the LNA). A two-tone transient of the transistor
chain at tt with the blocks extracted (make iip3 on the circuits of f8ad09f, -40 dBm a
tone, 10 and 10.01 GHz) reads -14.8 dBm, with the
9.99 GHz product the worse side. The model is 2.8 dB low there. It adds the two stages'
products in phase and takes the gain stage's whole base swing as junction swing, and both
choices err low.
The runs at -45, -35 and -30 dBm a tone read -14.9, -14.5 and -13.8 dBm, and the
products moved 14.8 dB for the last 5 dB step below -40 dBm. The gain expands by 0.5 dB
from -45 to -30 dBm a tone. No change was made. The gain stage has no feedback, so its
intercept is that of its junction, and buying linearity would cost the gain and noise
figure rows that the design is sized for. The stretch row gates nothing.

Intercept model against the two-tone transient
----------------------------------------------

On the circuits of 753e028 the model, which added the two stages' products in phase and
took the reduced form 8VT^2(1+T)^3 for the gain stage, read -11.0, -12.5, -8.7, -13.8 and
-9.9 dBm at tt, slow_cold, slow_hot, fast_cold and fast_hot. The two-tone transient of the
transistor chain at -40 dBm a tone (make iip3, blocks extracted, supply lead in place) read
-10.3, -11.9, -9.0, -12.6 and -9.4 dBm, the 9.99 GHz product the worse side by 0.3 to
1.8 dB. The model now solves the whole chain as one circuit at the tones, their difference
and their sum, with every junction's second-order products fed back, so the stages' products
meet at the output with their phases. Its first form took every shunt as G + jwC from
10 GHz, which put the gain stage's base feed near 0.4 kohm at 10 MHz instead of the 2 kohm
rppd, and it read 0.4 to 2.0 dB high. Each node's shunt at the tones' difference now comes
from the 10 MHz block run, and the model reads -11.2, -13.6, -9.4, -13.3 and -9.4 dBm, 0.0
to 1.6 dB under the transient. The kit's collector ideality and high-injection knee moved
it by less than 0.1 dB.

The model then showed where the products come from. At tt the gain stage alone, referred to
the antenna, reads -8.3 dBm and the LNA alone +2.4 dBm, but the chain reads -11.2 dBm,
because the LNA's and the gain stage's own second-order currents at 10 MHz set up a swing
at the gain stage's base through its 2 kohm feed, which the gain stage mixes with the tones.
With its feed at 0.7 kohm the same transient at tt read -9.4 dBm against -10.5 dBm with the
gain stage from the schematic, and -11.0 against -12.0 dBm at slow_cold, with S21 0.15 dB
lower; 0.4 kohm read -9.0 dBm at tt. An ideal 20 GHz trap at the LNA's collector moved the
transient by +0.9 dB and the model by +0.7 dB, with 1.4 dB less S21 in both.

The model does not hold near a loop gain of one half. With the gain stage's degeneration cut
from 5 to 1.9 ohm (doc/attempts/iip3_stretch_2.txt), it found the junction's cubic term
nearly cancelled by its second-order products fed back and read about -9.5 dBm at
fast_cold, while the transient read -14.5 dBm. Where the junction's own products cancel,
what is left comes from parts that the model keeps linear: the cascode, whose share of the
collector current is 0.76 at 10 GHz and moves with the current, and the junctions'
capacitances. This was not modelled, so the model's intercept is trusted only where the
junction's products dominate, as at the design's T of 0.84 to 0.98.

Model plots stopped by a missed row
-----------------------------------

make model-plots stopped after slow_cold on 81962ad, because signoff sim exits 1 when a
row is missed, and the own row model_iip3_gain is missed at the cold corners. The loop now
takes a run as done when it wrote its block runs (measured.json), and doc/plot_model.py
refuses a corner without them.

Receive start inside TRANSMIT
-----------------------------

The sequencer's testbench found rx_on and tx_on high together in the same time step.
The asynchronous receive start was gated by idle_q, which lags the state by a cycle, so
in the first TRANSMIT cycle after SLEEP a rx_req without tx_req raised bias_en, pchg and
rx_on while tx_on rose at the next edge. This happens when tx_req falls as rx_req rises
while the synchroniser still holds the transmit request. The start now also needs the
state to be other than TRANSMIT. The bench (seq_bench, Icarus) counted 2361 failures on
the old RTL, 342 of them with both arms on, and none after the fix.

Clock pulse from a short request
--------------------------------

A request that started and ended within one low phase of the clock opened and closed
the clock gate while the clock was low, which made a rising edge of its own (384 of the
2361 failures above). A flop, req_held_n, is now cleared at once by any request and set
again by the next gated rising edge, so the gate can close only just after a real edge.
The synthesised sequencer has 18 flops instead of 17, and its power-down current rose
from 1.98 to 2.03 uA at fast_hot and 85 C (sleep bench, blocks extracted, one run at
that corner on the circuits of 63731bf). The whole macro reads 2.90 uA at worst in the
.ci/run of f8ad09f.

Hold cells in the asynchronous start path
-----------------------------------------

With the earliest input arrival set at 0.1 ns after the clock, the OpenROAD flow put
0.6 ns of hold delay cells on rx_req, tx_req and rst_n, inside the asynchronous start path
to bias_en, pchg and rx_on. The SDC now gives the inputs an earliest arrival of 0.5 ns,
and the routed netlist of the .ci/run of f8ad09f holds no delay cell (flow/run_flow.sh).

Bias settling at the crossings
------------------------------

The bias mirrors settled within 2 % in 5.19 ns at ss, 85 C with fast passives, against
the 5 ns of the wake-up budget. A larger gate-line kick made it slower. The kick capacitor
was cut from 0.6 to 0.22 pF, which settles them in 4.50 ns at worst over the crossings
(doc/crossings.rst).

Supply lead against an undamped macro
-------------------------------------

Fed through 1 nH and 0.5 ohm instead of an ideal source, the macro's vdd had nothing but
the loads to hold it, and the lead rang with the blocks' own capacitance. With a 20 pF
bank damped by about 5 ohm, the supply_decap_block bench still read a peak supply
impedance of 10.9 ohm at fast_cold, because the rsil damping resistor spreads about 2:1
between fast_cold and slow_hot (its sheet is 6.0 to 8.0 ohm a square, with 3100 ppm/K).
The bank is now 39 pF in series with 5.9 ohm of rsil, which keeps the peak at 7.0 to
8.5 ohm over the five corners, with the 2.2 pF and 2 pF caps beside the LNA and
gain-stage loads undamped for 10 GHz.

Single via cuts in the supply and return joins
----------------------------------------------

The kit's via cuts below TopVia1 are 9 ohm each (the Magic extraction rules), so the first
joins of the core and of the redrawn gain stage, with one to sixteen cuts a level, were
1 to 10 ohm each. The load and cascode gate of the gain stage reached its decap through
about 4 and 1.9 ohm, and the cell's vdd pin through about 10 ohm. Every join is now a
stack as large as its neighbours allow, and layout/returns.py counts the cuts of each
path (doc/layout.rst).

Wider cascode against the output match
--------------------------------------

The gain stage's cascode was widened from 160 to 400 um (4 um fingers) so that the HBT
keeps 0.45 V of VCE at slow_cold with 4 mA and 17 mV across its emitter resistor (320 um
left 0.447 V at ss_cold_low, gain_stage_block in the crossings configuration). Its
drain capacitance detuned d2 against the 1 nH choke: the output peaked near 8 GHz, the
block's S21 fell to 4.1 dB, and the chain's S22 rose from -9 dB to -2.5 to -3.1 dB over
the corners (sp bench, blocks extracted). The choke is now 0.7 nH, which brings the
output's resonance back near 10 GHz and lifts S21 at 10 GHz by 1.2 dB at slow_hot
(11.09 to 12.32 dB, sp on the circuits of f9cf3dd), so that the decibel of margin holds
with the returns' resistance and inductance. S22 is -4.0 to -5.0 dB in the .ci/run of
7110ba3. A 200 um cascode gave -8.4 dB at slow_hot on the schematic but left 0.420 V of
VCE at slow_cold, and a lower load with a larger series capacitor reached only -4.6 dB
(doc/attempts/output_match_N.txt), so the match stays on the pending list.

Bias mirrors slower behind the larger mirror outputs
----------------------------------------------------

For the 4 mA gain stage the bias's ib_gain output was doubled to 160 um and the
fast-charge feed widened from 400 to 520 um, which put about a quarter more capacitance
on the mirror gate line. The crossings' bias_gm_block then read 5.31 ns at ss_cold_low
and 5.03 ns at ss_fast_passives against the 5 ns budget, a row that had been met. Kicks
of 0.15 to 0.5 pF moved it by under 0.15 ns. The start device, which pulls the gate line
down until the core's own current ends it, was widened from 1 to 1.5 um, and the mirrors
settle in 4.65 ns at worst over the crossings. The start-up still lets go (0.012 % of iref
at worst) and the loop keeps 52.9 degrees at fast_cold, -40 C, in the .ci/run of 7110ba3.

Replica split of the fast-charge feed
-------------------------------------

Both replicas of the fast-charge path hang from one ib_fast node through their switches.
With the gain stage at 200 uA a unit and its replica carrying five times the degeneration,
the gain replica sat about 35 mV above the LNA's and would have taken less than its share
of the feed. A 70 ohm rppd (xrlift) lifts the LNA branch by as much, and the switches are
sized to their currents. At tt the bases are -0.15 and +0.71 mV from final at release
(fastcharge_block).

Extraction cost of the redrawn gain stage
-----------------------------------------

The first drawing of the degenerated gain stage carried 368 fF of wiring against 132 fF
before, mostly the d2 drain bar over cmain (46 fF) and the decap's Metal5 plate over the
rows, and cost about 1.2 dB of chain S21 against its schematic. The emitter resistor was
lowered from 6.3 to 5.0 ohm (ten rppd units in parallel) to recover it.

A 6.75 ohm via in the LNA input
-------------------------------

signoff's resistance extraction of the lna (parasitics = "rc", tried on a scratch
configuration at tt) read S21 12.33 dB and a noise figure of 5.53 dB against 12.96 and
4.16 dB with capacitance only. The cause was a 2 x 2 via stack from Cin's plate to the
base line, about 6.75 ohm in series with the input. It is now a stack of 24 cuts a level,
about 1.1 ohm, and the same rc run reads S21 12.96 dB and 4.96 dB. The rc view ties every
npn13G2 terminal to one point, so it overstates the base line and gives the emitter route
no resistance, and it was not kept in CI.

Layout faults that no longer fail
---------------------------------

With the 140 um receive shunt and its return plate, the planted slip of the first
drawing, the receive series stripes doubled on Metal3 alone, cost only 1.6 dB of
isolation, and doubled on Metal2 to Metal5 at 0.2 um it still left 20.1 dB, so neither was
caught. The planted slip now doubles every switch device's stripes on Metal3 to Metal5 at
0.3 um, which reads 18.5 dB at slow_hot and 19.2 dB at slow_cold (iso, patched copy of the
switch extracted). The return plate also tied rx_shunt2's source to vss by itself, so
dropping the old Metal2 strap no longer left it on a net of its own; that patch now also
draws the plate from the east side of the spine.

Core joins across the west arm
------------------------------

Once the switch was redrawn, the core's extraction merged vdd and vss. The switch's vdd
join ran a Metal3 to TopMetal1 stack from the core's south edge up towards the switch's
vss pin, and the lower west vss arm (Metal5) now crossed that column. Found by tracing
the core's metal and via connectivity in KLayout with one join left out at a time. The
stack now stops 0.6 um below the arm.

Wake transient that stopped at its first step
---------------------------------------------

With the degenerated gain stage and the earlier switch and LNA drawings, the wake bench
at slow_cold stopped 10 fs into the transient ("timestep too small" at vddd's source)
in three runs, after an operating point in which npn13G2's self-heating limiter met NaN
during gmin stepping. With the gain stage on its schematic it ran (20.7 ns). Later runs
at slow_cold did not stop: the bench as it is, the bench with a 4 ps largest step, and
the bench with plain Newton instead of gmin stepping, and then three identical runs on
the redrawn switch and LNA returns (20.676 ns and 11.816 dB each). The stop was not
reproduced and its cause inside the model was not found. The limiter's message is still
printed at that corner, and the wake row at every corner is the check.

LNA mirror reference behind single cuts
---------------------------------------

The same rc run of the lna showed about 15 ohm of wiring between the reference devices'
emitters and their 4.24 ohm rsil, mostly a 2 x 1 via stack from Metal3 down to the
resistor's head. The capacitance-only extraction leaves it out, but in silicon it would
raise the LNA current from 4.14 to about 4.97 mA (rc run at tt). The feed now takes six
cuts a level at the resistor's head, four by two at each emitter bar and a 3 um Metal3
riser, about 3.8 ohm by the kit's cut and sheet values against about 11 ohm before. The
same rc run at tt now reads 4.56 mA against 4.14 mA with capacitance only, so about
10 % of error is left in silicon, and S21 12.75 dB against 13.06 dB.

Shorts and rule errors while redrawing the returns
--------------------------------------------------

The core's extraction of the degenerated gain stage first merged ib_gain with vdd and
vss: the core's Metal4 vdd crossing ran over the new Metal4 emitter plate, and the ibias
pin sat west of the core's vss crossing. The crossing was moved to a column the cell keeps
free, and the pin east of it. A 16 um cout shorted d2 to out through the plates' spacing,
so cout stays 14 um. The kit's rules then caught TopMetal1 within 1.4 um of the gain
stage's edge (TM1.b), Metal1 notches where the wide joins met the blocks' own Metal1
(M1.b), cut fills on odd coordinates (V2.a, V3.a, fixed by snapping fill boxes to 10 nm),
a Via1 clash at the cascode gate, a TopMetal2 sheet wider than 30 um without slits, fills
of the switch's tie overlapping the LNA's vss stack (Via3 and Via4 spacing), and an LNA
emitter landing 0.15 um from the load's Metal2 (M2.b). Each was mended in the drawing, and
`signoff run signoff/komet_rx_core.toml --only drc,pex` passes on the final commit.

Gain stage's return carried by the wrong label
----------------------------------------------

The core took the gain stage's vss pin by the first vss label it found, which was the
Metal1 one at the cell's bottom, so the TopMetal2 tie from the emitter landing to the east
pad was never drawn and the emitter current went back through a 1 um Metal3 riser. Found
while adding the path to layout/returns.py. Placed.pin now takes the layer, and the core
carries the landing to the east edge as four TopMetal2 strips.

Probes lost on the extracted gain stage
---------------------------------------

The gain_stage_block bench probed the main devices' collector current by instance name,
which the extracted netlist renumbers, so it stopped on the drawn cell. The collector
and emitter nets (cmain, emitter) are now labelled in the layout and probed as nets, and
the current is taken from the supply and choke.

Returns record refused by signoff
---------------------------------

The first record run put each return's R and L into copies of the extracted netlists and
named them as the cells' extracted netlists. signoff refused them, because an inductor is
no kit device and a moved terminal no longer matches the schematic. The record is now a
command bench (benches/returns/run_returns.py) that edits a copy of $SIGNOFF_NETLIST and
runs the sp, noise and iso decks itself, as the model bench does.

Metal2 spread over the LNA's collector straps
---------------------------------------------

The first spread of the LNA's emitter landings also widened their Metal2 over the
collector straps, which cost 0.12 dB of capacitance-only S21 at tt (14.337 to 14.220 dB,
sp, extracted). Metal2 now stays on the emitter and only Metal3 and Metal4 spread, which
costs 0.04 dB.

Noise figure at slow_hot
------------------------

The chain's noise figure at 10 GHz was 5.37 dB at slow_hot against the 5 dB stretch row
(noise bench, blocks extracted, on the circuits of 753e028). Of the noise added past the
source, the LNA gave 47.7 %: its eight main devices 31.5 %, the load 5.7 %, Rf 5.4 %
and R_B 3.3 %. The gain stage gave 24.9 %, the switch 15.3 % and the base coil 9.1 %.
Rf and R_B each put their noise current straight into the base, and a 1 pF Cin took about
14 ohm of the base coil's reactance, which left the source that the base sees short of
the device's noise match.

Rf was raised to 1.2 kohm and R_B to 1.5 kohm (N R_B to 15 kohm), and Cin to 1.55 pF.
R_B is limited by the base time constant after release (the crossings row of 5 ns), in
which Cf counts about 13 times. Cf was cut from 0.3 pF to 25 fF, since it only blocks DC,
and that made room for R_B. The dummy's gate drive was widened from 1 to 4 um, because
its channel noise reached the base through the dummy's gate (0.6 % of the excess). The
chain then reads 4.86 dB at slow_hot, 3.88 dB at fast_hot and 3.68 dB at tt, with the
LNA's share at 41.5 % (noise bench, extracted, on d349c03). The LNA's intercept from the
model rose by 0.22 to 0.30 dB at every corner, and the base time constant reads 4.64 ns at
ff_slow_passives (lna_block, schematic).

The 4.7 dB that leaves room for the transmit arm and the antenna's ESD scheme was not
reached in three recorded attempts (doc/attempts/nf_stretch_1 to 3). The load is held by
its 0.35 V drop at 85 C and the current by the mirror ratio against the bias block's
fixed ib_lna. Less feedback and less emitter inductance cost the LNA's intercept. The
switch and the gain stage were left as they are.

Wake from transmit behind a larger Cin
--------------------------------------

The first cut of the change above had a 2.4 pF Cin with R_B at 1.1 kohm, which read
4.83 dB at slow_hot. The wake_from_transmit bench at slow_cold then took 37.6 ns against
29.6 ns, with the LNA base 30.9 mV from final 1 ns after release. The base holds about
2 pC at that size, which the fast-charge path does not deliver in the two clock cycles of
that precharge. Cin was brought to 1.55 pF and R_B raised to 1.5 kohm within the same base
time constant, and that wake takes 31.2 ns (extracted, on d349c03).

Core short after the smaller Cf
-------------------------------

The core's extraction merged ib_lna, ib_gain and vss once Cf was cut to 4 x 4 um. The
LNA's east edge followed the smaller Cf, so the gain stage, which the core stacks on that
edge, moved 10 um west, over the Metal3 column that carries ib_lna up from the LNA. The
LNA's east edge now stays where a 14 um Cf put it.

Planted LNA fault hidden by the small Cf
---------------------------------------

With Cf at 25 fF, the planted slip of Rf drawn at a tenth no longer failed model_gain. Cf's
reactance (about 640 ohm at 10 GHz) then sets most of the feedback branch, so the model's
S21 at slow_hot fell only from 12.92 to 11.93 dB, and at slow_cold the model bench stopped
on a feedback branch with no positive time constant. The planted slip is now the mirror
reference drawn and netlisted with the main devices' Nx=5 units, which takes the mirror
ratio from 10 to 2. The model then reads 8.14 dB at slow_hot and 9.18 dB at fast_cold
(model bench on a patched copy, blocks extracted).

Junction area that the extraction gives the base
------------------------------------------------

signoff's Magic extraction of the LNA gives the precharge dummy's first finger a source
area of 53.26 um2 and a perimeter of 289 um, a junction to vdd on the base. These are the
areas of the base net's Metal1 (the node's metal1 resistance class in the extraction file),
which the extraction hands to a device whose source and drain are one net. The real
diffusion is well under 1 um2 a finger. On a copy of the noise run at slow_hot with that
finger's areas set to the drawn ones, the chain reads 4.76 dB against 4.86 dB (on
d349c03), and 5.25 dB against 5.37 dB on 753e028. The extracted figures carry this load,
and the drawing is not changed to avoid it.

Gain stage's intercept at the cold corners
------------------------------------------

The architecture's revision asks at least -8 dBm of the gain stage's own intercept, referred
to the antenna. A two-tone transient of the chain (iip3 bench, -40 dBm a tone, blocks
extracted, on 73bebd3) reads -12.6 dBm at fast_cold, -11.9 dBm at slow_cold and -10.3 dBm at
tt, with the 9.99 GHz product the worse side at each. The gain stage alone, fed like the LNA
output (gain_stage_twotone, -30 dBm a tone, extracted, same commit), reads an OIP3 into 50 ohm
of 4.41, 2.55 and 4.98 dBm at a gain of 6.34, 5.47 and 6.01 dB at the same corners. At tt its
products move 14.8 dB from -35 to -30 dBm and 14.6 dB from -30 to -25 dBm a tone.

The stage's input-referred intercept hardly follows its loop gain. From 3.6 to 7.1 ohm of
degeneration it moves by 0.7 dB at fast_cold while the gain moves by 2.1 dB, because the stage
sits near the flat minimum of the junction's intercept against T, and the phase of T at
10 GHz removes the rise towards T = 0.5. At a fixed gain only the stage's current raises the
intercept, by about 1 dB for 27 % more current. Every trade of gain for intercept in front
of the junction (a smaller input capacitor, a larger emitter area, more degeneration) raises
the gain stage's share of the noise figure at slow_hot. Six attempts are recorded
(doc/attempts/iip3_gain_1 to 6). The best, twice the emitter area with an undegenerated side
device, 7.1 ohm of degeneration and a 340 ohm load, raised OIP3 by 3.0 dB at fast_cold and
2.2 dB at slow_cold at about the same gain on the schematic, but raised the noise figure at
slow_hot by 0.09 dB and S22 by 1.6 dB (extracted), and the chain's intercept by only 1.6 and
1.3 dB. Nothing was changed. The 3 dB needs about twice the stage's current at the cold
corners, which neither the 0.5 mW allowed at tt nor the 0.45 V of VCE at slow_cold leaves.
