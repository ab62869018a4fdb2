# Komet-Rx

Komet-Rx is the receive front-end hard macro of an 8 to 12 GHz time-division backhaul
link chip in IHP SG13G2. The 50 ohm antenna port passes through a stacked series-shunt
transmit/receive switch into a resistive-feedback common-emitter LNA and an HBT gain
stage under an sg13_lv cascode, which drives a 50 ohm port. A constant-gm bias and a
fast-charge path let the macro leave power-down and reach full gain within 40 ns, and a
SystemVerilog sequencer clocked at 250 MHz orders bias enable, precharge release and
switch state. The macro works from 1.08 to 1.32 V over -40 to 85 C.

```
  tx ───────────────┐
                    │ trx_switch          lna                                   gain_stage
  ant ─[pad, ESD]───┼─ series ─ rx ─ Lb ─ b1 ─ Cin ─ base ─ npn13G2 ─ o1 ─ C ─ npn13G2 ─ sg13_lv CG ─ d2 ─ C ─ out
                    │ shunt                               Rf+Cf, RL, Le             Re    choke to vdd ┘
  bias_gm       PTAT currents to the mirror references in lna and gain_stage, and to fastcharge
  fastcharge    replica base voltages, switched onto both bases while pchg is high
  supply_decap  39 pF on vdd, damped by 5.9 ohm, beside the core
  komet_rx_seq  bias_en, pchg, rx_on, tx_on
```

Lb, Le and the choke are lumped coils with a Q of 10 at 10 GHz, outside the drawn core.
Every other element is a kit device. The gain stage's gain is set by the ratio of its
rppd load to 5 ohm of rppd emitter degeneration. Every RF bench feeds vdd through 1 nH and
0.5 ohm, for the bond wire and pad, and the macro carries its own decoupling.

## Results

The table follows the datasheet (doc/datasheet.rst), which gives the macro's pins,
modes, timing and curves. It is from the whole sign-off run inside .ci/run on a clean
clone of commit 81962ad, with signoff 1.6c and an empty HOME. .ci/run took 37 min 6 s on
8 cores and exited 0. signoff/komet_rx.toml ended SIGNOFF OPEN, with its six planted
faults caught (the emitter-ratio slip in bias_gm, the LNA's mirror reference drawn with the
main devices' Nx, the top netlist's emitter coil given the base coil's value, the gain
stage's degeneration drawn in rsil, every switch device's stripes doubled on Metal3 to
Metal5, and precharge released one cycle early); its one open item is the own row on the
gain stage's intercept, which stands as out of reach after recorded attempts.
signoff/komet_rx_core.toml and signoff/komet_rx_crossings.toml ended SIGNOFF OPEN, with
every open item on the
pending list. "Extracted" means the switch, LNA and gain stage are simulated from their
drawn layouts (layout/), with the bias, fast-charge path, decoupling bank and coils as
netlists, and vdd fed through 1 nH and 0.5 ohm. "Model" means the Python model built from
block runs at the same corner. The last two rows are from the drawn core's own
configuration.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| S11, worst from 8 to 12 GHz | at most -7 dB | -8.2537 dB | fast_cold | 1.25 dB | extracted |
| S21 at 10 GHz, switch included | at least 10 dB | 12.552 dB | slow_hot | 2.55 dB | extracted |
| S21 at 10 GHz over mismatch, gain untrimmed | at least 10 dB | 13.595 dB | tt sample 7 | 3.60 dB | extracted |
| Edwards-Sinsky mu of the receive chain, least from 0.1 to 40 GHz | at least 1 | 1.0347 | slow_cold | 0.0347 | extracted |
| Noise figure at 10 GHz, switch and coil losses included, from .noise | at most 6 dB | 4.9428 dB | slow_hot | 1.06 dB | extracted, .noise |
| Noise figure at 10 GHz, stretch | at most 5 dB | 4.9428 dB | slow_hot | 0.057 dB | extracted, .noise |
| Transmit state, isolation from the transmit port to the LNA input at 10 GHz | at least 20 dB | 23.455 dB | slow_hot | 3.46 dB | extracted |
| Wake request to S21 within 1 dB of final, transient with a 10 GHz tone | at most 40 ns | 21.613 ns | fast_hot | 18.4 ns | extracted, RTL in d_cosim |
| Wake-up time over mismatch of the precharge replicas | at most 40 ns | 21.567 ns | tt sample 3 | 18.4 ns | extracted, RTL in d_cosim |
| Whole macro after wake-up, transient S21 at 10 GHz, typical corner | at least 10 dB | 14.481 dB | tt | 4.48 dB | extracted, RTL in d_cosim |
| Whole macro after wake-up, transient S21 at 10 GHz | at least 10 dB | 12.497 dB | slow_hot | 2.50 dB | extracted, RTL in d_cosim |
| Active power, both supplies | at most 16 mW | 11.247 mW | tt | 4.75 mW | extracted, RTL in d_cosim |
| Power-down supply current at 85 C, both supplies | at most 10 uA | 3.0671 uA | fast_cold temp=85 | 6.93 uA | extracted, synthesised sequencer |
| Constant-gm reference current after a start from zero | at least 5 uA | 77.432 uA | slow_cold temp=-40 | 72.4 uA | schematic (bias_gm) |
| Model S21 at 10 GHz against the transistors, magnitude of the difference | at most 1 dB | 0.2704 dB | slow_hot | 0.730 dB | model against extracted |
| IIP3 at 10 GHz from the model, stretch | at least -10 dBm | -12.256 dBm | fast_cold | missed by 2.26 dB | model |
| Self-checking sequencer bench, failed checks | at most 0 | 0 | one run | 0 | RTL in Icarus |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 | one run | 0 | RTL in Icarus |
| Sequencer through the OpenROAD flow, routing violations | at most 0 | 0 | one run | 0 | routed sequencer |
| Sequencer worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | 0.2102 ns | slow_1p08V_125C | 0.21 ns | routed sequencer |
| Sequencer worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | 0.1221 ns | fast_1p32V_m40C | 0.122 ns | routed sequencer |
| Start-up device current after settling, as a share of iref (own row) | at most 1 % | 0.012256 % | fast_cold temp=85 | 0.988 % | schematic (bias_gm) |
| Phase margin of the constant-gm loop, broken between sense and drive (own row) | at least 45 deg | 52.91 deg | fast_cold temp=-40 | 7.91 deg | schematic (bias_gm) |
| S21 at 10 GHz, a decibel above the specification's limit (own row) | at least 11 dB | 12.552 dB | slow_hot | 1.55 dB | extracted |
| S21 at 10 GHz from the model, built from the block runs (own row) | at least 10 dB | 12.822 dB | slow_hot | 2.82 dB | model |
| The gain stage's own IIP3 at 10 GHz from the model, referred to the antenna (own row) | at least -8 dBm | -10.885 dBm | fast_cold | missed by 2.89 dB, out of reach | model |
| Emitter resistance under the gain stage's junction from the model's block runs (own row) | at least 5 ohm | 5.6559 ohm | fast_hot | 0.656 ohm | model |
| S21 at 10 GHz through the extracted core, switch included | at least 10 dB | 12.589 dB | slow_hot | 2.59 dB | extracted core |
| Area of the drawn core | no limit | 69710 um2 | bounding box |  | layout |

The decoupling bank beside the core takes another 30922 um2. The capacitance-only
extraction leaves out the resistance and inductance of the drawn returns. With each
return's estimate from the drawing put in (make returns, doc/layout.rst, on fa14888 and
not rerun since the LNA's input and the gain stage's feed changed), S21 at slow_hot read
11.84 dB against 12.28 dB, so the own row's decibel of margin still holds
as drawn, but S21 and isolation move by more than the 0.3 dB aimed at, which stands on
the pending list.

The core's LVS can't run in signoff 1.6c, which refuses the kit's isolbox in a schematic,
so that item and the dropped-strap layout fault, which LVS would catch, stand in
signoff/pending with reasons starting "tool:", and the pex match of the project's own
extraction stands in. The crossings of process, supply, temperature and passives are in
doc/crossings.rst. Three block budgets there are missed and stand as out of reach after
three recorded attempts each (doc/attempts/). The two stretch rows are printed only: the
noise figure meets 5 dB with 4.94 dB at slow_hot, and IIP3 from the model misses -10 dBm
at the cold corners (-12.26 dBm at fast_cold, -11.59 dBm at slow_cold) after three
recorded attempts. The model's intercept stands beside a two-tone transient at every
corner in doc/linearity_table.rst. The pending list also holds the S21 window of 12 to
14 dB over the corners (12.55 to 16.03 dB), the output match (S22 -4.0 to -5.0 dB) and
the transmit path sized for the power amplifier, which is not built yet.

## Set-up

```
python3 -m pip install -r requirements.txt
make test
```

`make` builds the sequencer for the wake-up transient (Icarus), the synthesised
sequencer on the kit's cell netlists (Yosys), the GDS of the three blocks and of the
core (gdstk, with the kit's PCells generated in KLayout), and the extracted netlists of
the cells that hold isolbox (layout/extract.py, the kit's KLayout LVS deck and Magic).
`make test` runs pytest on the project's own measurements and model, then `signoff run`
on each configuration in signoff/. The sign-off configuration runs the model bench, the
sequencer's testbench and reset test in Icarus, and the kit's stock OpenROAD flow on the
sequencer (flow/run_flow.sh), besides the circuit benches.

The tools must be on the path: `signoff` (the project's sign-off command), ngspice 45
with the kit's OSDI models and d_cosim, Icarus Verilog, Yosys with read_slang, Magic,
KLayout and OpenROAD. FLOW_HOME must name OpenROAD-flow-scripts' flow folder (default
/opt/orfs/flow), PYTHON_EXE a Python with the klayout module, and PDK_ROOT the kit
(default /opt/pdk). .ci/run installs the Python packages and calls `make test`.

Longer runs are make targets outside CI, with their results in doc/: `make iip3` (the
two-tone transient at tt), `make linearity` (the two-tone intercept at -40 and -35 dBm a
tone and the input 1 dB compression point at every corner, two runs at once, gathered into
doc/linearity_table.rst), `make returns` (sp, noise and iso at tt and slow_hot with
each drawn return's estimated R and L put into the extracted blocks), `make model-plots`
and `make wake-plot` (the datasheet's curves), `make doc/seq_routed.png`,
`make wake-from-transmit` and `make crossings`.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file: trx_switch, lna, gain_stage, bias_gm, fastcharge, supply_decap, coil, the drawn core komet_rx_core and the analog top komet_rx |
| rtl/ | the sequencer, komet_rx_seq.sv |
| benches/ | sign-off decks (sp, noise, iso, wake, sleep, startup, loop, core_sp), the two-tone deck iip3 and its run at two levels in two_tone/, the compression deck, block decks in blocks/, the model bench in model/, the returns bench in returns/, the sequencer's testbench and reset test in seq/, post scripts in post/ |
| model/ | the receive chain as equations, with its parameters from the block runs |
| layout/ | gdstk drawings of trx_switch, lna, gain_stage, supply_decap and komet_rx_core, the PCell generator, the extraction of isolbox cells and the estimator of the RF paths' resistance and inductance (returns.py) |
| flow/ | synthesis of the sequencer for the power-down bench, and the kit's stock OpenROAD flow on it (run_flow.sh) |
| scripts/ | conversion of the synthesised sequencer to a SPICE netlist of kit cells |
| signoff/ | the configurations (komet_rx, the drawn core komet_rx_core, the crossings), the locked limits and the pending list |
| tests/ | pytest for the measurements and the model, with cases/ and faults/ |
| doc/ | datasheet, design review table, design notes, crossings with the recorded attempts, the drawn core, the generated linearity table, and the generators of the pictures and of that table |
